# Passes the figures of benches/decode.sh on a model table: no fail, every word
# decoded, and the zero crossing within one vernier step (1562.5 / 8K ps) of the
# divider edge.
# Usage: awk -v k=K -f sweep_check.awk FIGURES
$2 == "=" { value[$1] = $3 }
END {
    step = 1562.5 / (8 * k)
    exit !(("decode_fails" in value) && value["decode_fails"] == 0 && value["decode_dropped_outside"] == 0 &&
           ("offset_abs_ps" in value) && value["offset_abs_ps"] <= step)
}
