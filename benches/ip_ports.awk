# Ports of the codelock_analog subcircuit, in order, on one line. Every name in -v need="..."
# must be among them, because the loop bench wires each by name (fine0 to the TDC's loads, div to
# the controller's div_clk). Exits 1 without the subcircuit or with a needed port missing.
/^\.subckt[ \t]+codelock_analog([ \t]|$)/ { on = 1; found = 1; for (k = 3; k <= NF; k++) port[++n] = $k; next }
on && /^\+/ { sub(/^\+/, ""); for (k = 1; k <= NF; k++) port[++n] = $k; next }
on { on = 0 }

END {
  if (!found || n == 0) exit 1
  for (k = 1; k <= n; k++) have[port[k]] = 1
  m = split(need, names, " ")
  for (k = 1; k <= m; k++) if (!(names[k] in have)) { print "no port " names[k] > "/dev/stderr"; exit 1 }
  line = port[1]
  for (k = 2; k <= n; k++) line = line " " port[k]
  print line
}
