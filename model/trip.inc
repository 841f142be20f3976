* Comparator pair on one pair of residue nodes, included by measure/model_fit.py after the corner and netlist

.options method=gear reltol=1e-4

* supplies, references and ladder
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
VRP rp_src 0 0.6
VRN rn_src 0 0.6
RRP rp_src resp 20k
RRN rn_src resn 20k
XCP resp 0 cap_cmim w=18.26u l=18.26u
XCN resn 0 cap_cmim w=18.26u l=18.26u
XWP resp 0 cparasitic c=10f
XWN resn 0 cparasitic c=10f

* strobe through driver inverters
VCLKIN clkin 0 PULSE(0 {dvdd} 0.5u 5n 5n 2u 4u)
XI1P clkb clkin dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N clkb clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P clk clkb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N clk clkb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW1 clkb 0 cparasitic c=1f
XCW2 clk 0 cparasitic c=5f

* sign select of the lo comparator: vselect 1 puts its threshold pair on VCM
VSELECT select 0 0
BSIGN sign 0 v = v(select) * v(dvdd)
BSIGN_B sign_b 0 v = (1 - v(select)) * v(dvdd)

* the pair, each output into a gate
Xhi resp resn thh thl vcm 0 avdd clk 0 q_hi avdd 0 comparator_sa
Xlo resp resn thl thh vcm sign sign_b clk 0 q_lo avdd 0 comparator_sa
XLHP lhi q_hi avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLHN lhi q_hi 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLLP llo q_lo avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLN llo q_lo 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
