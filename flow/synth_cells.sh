#!/usr/bin/env bash
# adc_control as a SPICE subcircuit of kit standard cells, for the power bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
kit_spice=$cells/spice/sg13g2_stdcell.spice
out=$root/build/logic
mkdir -p "$out"
export TMPDIR=/tmp

# Blackboxes in the port order of the kit's SPICE subcircuits, which write_spice follows. The
# Liberty view has no VDD and VSS, so they are left off here and appended after write_spice.
awk 'tolower($1) == ".subckt" {
       if ($(NF-1) != "VDD" || $NF != "VSS") { print "supply pins out of order in " $2 > "/dev/stderr"; exit 1 }
       ports = $3; for (i = 4; i <= NF-2; i++) ports = ports ", " $i
       printf "(* blackbox *)\nmodule %s (%s);\n  inout %s;\nendmodule\n", $2, ports, ports
     }' "$kit_spice" > "$out/kit_cells.v"

# The macro's CLK input buffer is sized for about 30 fF, and the flops' clock pins alone are some
# 0.2 pF, which stretches its edge to about 20 ns and lets the wake-up synchroniser race through.
# A kit buffer at the clock root stands in for the flow's clock tree.
# write_spice turns every alias between two nets into a zero-volt source, so internal buses are
# split and purged, and the remaining output-to-output alias gets a kit buffer. The top module
# would be written flat, so its top attribute is dropped to get a subcircuit.
yosys -q -l "$out/synth.log" -p "
  read_slang $root/rtl/adc_control.sv
  hierarchy -check -top adc_control
  synth -flatten -top adc_control
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  read_liberty -lib $liberty
  setattr -set clkbuf_sink 1 =sg13g2_*/CLK
  clkbufmap -buf sg13g2_buf_8 X:A w:clk
  splitnets
  opt_clean -purge
  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  insbuf -buf sg13g2_buf_1 A X
  opt_clean -purge
  tee -o $out/cells.txt stat -liberty $liberty
  read_verilog -lib -overwrite $out/kit_cells.v
  rename adc_control adc_control_cells
  setattr -mod -unset top adc_control_cells
  write_verilog -noattr $out/adc_control_cells.v
  write_spice -big_endian -neg dvss -pos dvdd $out/raw.spice
"

# every cell must have a transistor netlist in the kit
used=$(grep -o 'sg13g2_[a-z0-9_]*' "$out/raw.spice" | sort -u)
for cell in $used; do
  grep -qi "^\.subckt $cell " "$kit_spice" || { echo "no SPICE netlist for $cell" >&2; exit 1; }
done

# supply pins on the subcircuit and on every kit cell
sed -e '/^\.SUBCKT adc_control_cells /s/$/ dvdd dvss/' \
    -e '/^X/s/ \(sg13g2_[a-z0-9_]*\)$/ dvdd dvss \1/' \
    "$out/raw.spice" > "$out/adc_control_cells.spice"
rm "$out/raw.spice"
