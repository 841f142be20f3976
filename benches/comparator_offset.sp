comparator offset of one mismatch sample, by bisection on the residue input

* The threshold pair runs with sign = 1, so both of its inputs sit on VCM through the select gates
* and the threshold is a fixed 0. The ladder still drives thp and thn behind the open gates.
.param vd=0
.options method=gear reltol=1e-4

* supplies and references
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFP vrefp_src 0 0.75
RREFP vrefp_src vrefp 500
CREFP vrefp 0 20p
VREFN vrefn_src 0 0.45
RREFN vrefn_src vrefn 500
CREFN vrefn 0 20p
VVCM vcm_src 0 0.6
RVCM vcm_src vcm 500
CVCM vcm 0 20p
Xlad vrefp vrefn thh thl 0 dvdd avdd 0 ladder

* residue from an OTA-like 20 kohm source with the stage capacitors
VRP rp_src 0 {0.6 + vd/2}
VRN rn_src 0 {0.6 - vd/2}
RRP rp_src resp 20k
RRN rn_src resn 20k
XCP resp 0 cap_cmim w=18.26u l=18.26u
XCN resn 0 cap_cmim w=18.26u l=18.26u

* clock and sign from driver inverters
VCLKIN clkin 0 PULSE(0 {dvdd} 0.5u 5n 5n 2u 4u)
XI1P clkb clkin dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N clkb clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P clk clkb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N clk clkb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3P sign_b dvdd dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N sign_b dvdd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4P sign sign_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N sign sign_b 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW1 clkb 0 cparasitic c=1f
XCW2 clk 0 cparasitic c=5f

* device under test, q into a gate
Xdut resp resn thh thl vcm sign sign_b clk 0 q avdd 0 comparator_sa
XLP ql q avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW3 ql 0 cparasitic c=1f

.control
set num_threads=1
save q avdd

* bisection over plus and minus 80 mV
* Twelve steps leave 0.04 mV of uncertainty. Each step is a fresh transient from the operating
* point, so no decision carries over into the next.
set lo = -0.08
set hi = 0.08
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vd = $mid
  reset
  tran 2n 2u 0 1n
  let half = v(avdd)[0] / 2
  let qend = v(q)[length(v(q)) - 1]
  if qend > half
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end

let offset_mv = 1000 * ($lo + $hi) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
