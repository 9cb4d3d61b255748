# KP and KI from a GAIN register word (-v word=N), printed as "KP KI" in 2^-16 code per eighth
# of a fine step. Each gain is 2^a + s 2^b, with s from 00 none, 01 add, 11 subtract (10 none).
function term(a, b, s) { return 2 ^ a + (s == 1 ? 2 ^ b : (s == 3 ? -2 ^ b : 0)) }

BEGIN {
  if (word !~ /^[0-9]+$/ || word + 0 >= 2 ^ 32) {
    printf "gain_word.awk: GAIN word '%s' is not a 32-bit number\n", word > "/dev/stderr"
    exit 1
  }
  w = word + 0
  kp = term(w % 32, int(w / 32) % 32, int(w / 1024) % 4)
  ki = term(int(w / 4096) % 32, int(w / 131072) % 32, int(w / 4194304) % 4)
  printf "%d %d\n", kp, ki
}
