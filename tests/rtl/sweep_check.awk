# Passes a decoded sweep (offset_ps err_steps valid) that runs from -8K to +8K,
# every row valid, never falling and never rising by more than K a row.
# Usage: awk -v k=K -f sweep_check.awk DECODED
NR == 1 { next }
$3 != 1 { bad++ }
rows > 0 && ($2 < last || $2 - last > k) { bad++ }
rows == 0 { first = $2 }
{ last = $2; rows++ }
END { exit !(rows > 0 && bad == 0 && first == -8 * k && last == 8 * k) }
