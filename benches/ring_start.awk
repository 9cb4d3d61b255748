# First steady ring cycle after en: the first rising p0 edge from which every period lies within
# 1% of the mean of the last three. Reads one edge time a line (s) with -v en=T (s), and prints
# the start after en (ns) and that mean period (ps). A start needs ten edges to count.
$1 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1 }
{ t[++n] = $1 }

END {
  if (bad || !(en > 0) || n < 10) exit 1
  final = (t[n] - t[n - 3]) / 3
  first = n - 3
  for (k = n - 4; k >= 1; k--) {
    p = t[k + 1] - t[k]
    if (p > 1.01 * final || p < 0.99 * final) break
    first = k
  }
  if (!(t[first] > en)) exit 1
  printf "%.3f %.2f\n", (t[first] - en) * 1e9, final * 1e12
}
