#!/bin/sh
# Self-checking Icarus benches of orit_cal and orit_pair; prints their summed failures and reset_unknowns.
set -e
mkdir -p build/rtl
iverilog -g2012 -o build/rtl/orit_cal_tb.vvp rtl/orit_cal.sv tests/rtl/orit_cal_tb.sv
iverilog -g2012 -o build/rtl/orit_pair_tb.vvp rtl/orit_cal.sv rtl/orit_pair.sv tests/rtl/orit_pair_tb.sv
vvp -n build/rtl/orit_cal_tb.vvp > build/rtl/orit_cal_tb.log
vvp -n build/rtl/orit_pair_tb.vvp > build/rtl/orit_pair_tb.log
cat build/rtl/orit_cal_tb.log build/rtl/orit_pair_tb.log | grep -v '^\(failures\|reset_unknowns\) = ' || true

# Each bench must print both counts once, or the sum is void.
for name in failures reset_unknowns; do
  awk -v name="$name" '
    $1 == name && $2 == "=" && $3 ~ /^[0-9]+$/ { total += $3; found[FILENAME]++ }
    END {
      if (length(found) != 2) { print "logic bench: " name " missing from a bench" > "/dev/stderr"; exit 1 }
      for (file in found) if (found[file] != 1) { print "logic bench: " name " printed twice in " file > "/dev/stderr"; exit 1 }
      print name " = " total
    }' build/rtl/orit_cal_tb.log build/rtl/orit_pair_tb.log
done
