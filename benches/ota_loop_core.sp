OTA loop phase margins of the drawn MDAC core alone, with ideal bias currents and its neighbours as capacitances

.param ldc=1e12
.options sparse

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references at the pins
VREFP vrefp_pin 0 0.75
VREFN vrefn_pin 0 0.45
VVCM vcm_pin 0 0.6
RREFP vrefp_pin vrefp 500
RREFN vrefn_pin vrefn 500
RVCM vcm_pin vcm 500
CREFP vrefp 0 20p
CREFN vrefn 0 20p
CVCM vcm 0 20p
XWVCM vcm 0 cparasitic c=20f
XWREFP vrefp 0 cparasitic c=20f
XWREFN vrefn 0 cparasitic c=20f

* bias_gen's unit currents
* Taken from operating points of bias_gen at each corner of this configuration, which is told by its
* supply. The 400 S/s figures are per unit device: bias_gen then runs three units on about the same branch
* current. The control section checks the temperature as well and gives no margin at any other corner.
.param corner = {abs(vdd-1.08) < 1e-3 ? 1 : (abs(vdd-1.32) < 1e-3 ? 2 : (abs(vdd-1.2) < 1e-3 ? 0 : -1))}
.func pick(typical, slow, fast) {corner == 1 ? slow : (corner == 2 ? fast : typical)}
.param corner_temp = {corner < 0 ? -999 : pick(27, 0, 85)}
* NMOS unit (MN1), PMOS unit (MP2), vbpcas leg unit (MD4, fed by an uncascoded NMOS unit), follower (MF)
.param unit_n_4k = {pick(101.7n, 86.22n, 127.2n)}
.param unit_n_400 = {pick(31.97n, 27.47n, 39.48n)}
.param unit_p_4k = {pick(100.5n, 86.81n, 123.7n)}
.param unit_p_400 = {pick(31.65n, 27.50n, 38.87n)}
.param unit_pcas_4k = {pick(132.3n, 99.08n, 179.8n)}
.param unit_pcas_400 = {pick(42.77n, 32.04n, 58.23n)}
.param follower_4k = {pick(28.93n, 36.76n, 24.91n)}
.param follower_400 = {pick(41.00n, 41.23n, 42.96n)}
.csparam corner_temp = {corner_temp}
.csparam unit_n_400 = {unit_n_400}
.csparam unit_p_400 = {unit_p_400}
.csparam unit_pcas_400 = {unit_pcas_400}
.csparam follower_400 = {follower_400}
BTEMP temperature 0 V=temper

* bias from ideal currents into copies of bias_gen's unit devices
* vbp: the PMOS unit as a diode
IBP vbp 0 {unit_p_4k}
XBP vbp vbp avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vbn: the NMOS unit under its cascode, its gate driven by the short-channel follower from the drain
IBN avdd bn_drain {unit_n_4k}
XBNC bn_drain vbncas bn_mid 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN bn_mid vbn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBF avdd bn_drain vbn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
IBF vbn 0 {follower_4k}
XBCF bn_drain vbn cap_cmim w=16u l=16u
* vbncas: a unit diode over the level diode
* At 400 S/s the level diode carries the current of all three units, so IBL3 adds the other two.
IBD3 avdd vbncas {unit_n_4k}
XBD3 vbncas vbncas ncas_level 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBL3 ncas_level ncas_level 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
IBL3 avdd ncas_level 0
* vbpcas: a unit diode under the triode level device, with IBL4 as IBL3
IBD4 vbpcas 0 {unit_pcas_4k}
XBD4 vbpcas vbpcas pcas_level avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBL4 pcas_level vbpcas avdd avdd sg13_lv_pmos w=2u l=32u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBL4 pcas_level 0 0
* bias wires, as in bias_gen
XWBN vbn 0 cparasitic c=5f
XWBP vbp 0 cparasitic c=5f
XWBNC vbncas 0 cparasitic c=5f
XWBPC vbpcas 0 cparasitic c=5f

* Each core is broken at its ota_outp and ota_outn pins, and one single-ended injection gives both the
* differential and the common-mode return ratio (Middlebrook's double injection), as in ota_loop.sp.
* The settled CMFB charge is stood in for by a DC-only path that holds out_cm - vcmfb = vcm - vbn, and
* summing nodes and bottom plates that only open switches reach get DC-only paths as well.
* Switch controls sit at the rails for the state of each run: "dvdd 0" closes a switch, "0 dvdd" opens it.
* Closed switches of the state's own feedback network are written out as the kit transmission gates of
* mdac_switches and s2d (1u/0.13u a side). Everything else around the core is a capacitance.

* Loads used below, per transmission gate side or input, from AC runs of the kit devices at 1 MHz and
* 0.6 V (1.6 to 1.7 fF, 4.0 to 4.8 fF and 9.2 to 9.7 fF over the corners):
*   off 1u/0.13u gate, one side: junction and overlap, 1.7 fF
*   closed 1u/0.13u gate, both sides on the net: 4.8 fF
*   comparator_sa residue input in idle: its 4u/0.5u gate and 3 fF of wire, 9.7 fF
* The next stage samples an output on C1 + C2 = 500 fF a side. Its top plates sit at the other OTA's
* input, which is taken as AC ground: without the sampling switches' resistance that is the heavier load.

* MDAC1 amplifies with d = +1, CMFB holding
XAMP amp_sump amp_sumn amp_outp amp_outn amp_otap amp_otan amp_b1p amp_b1n amp_b2p amp_b2n
+ vcm vbn vbncas vbp vbpcas dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
* C2 in feedback and C1 on the DAC level, closed
XAMP_NFP amp_b2p dvdd amp_outn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAMP_PFP amp_b2p 0 amp_outn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAMP_NFN amp_b2n dvdd amp_outp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAMP_PFN amp_b2n 0 amp_outp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAMP_NDP amp_b1p dvdd vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAMP_PDP amp_b1p 0 vrefn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAMP_NDN amp_b1n dvdd vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAMP_PDN amp_b1n 0 vrefp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* probes
VPROBE_AMP_P amp_outp amp_otap dc 0 ac 0
VPROBE_AMP_N amp_outn amp_otan dc 0 ac 0
IPROBE_AMP_P 0 amp_outp dc 0 ac 0
* settled CMFB charge and DC feedback
LAMP_P amp_outp amp_cm {ldc}
LAMP_N amp_outn amp_cm {ldc}
EAMP_CM amp_cm amp_shift vcm vbn 1
LAMP_CF amp_shift xamp.vcmfb {ldc}
LAMP_S1 amp_sump amp_outn {ldc}
LAMP_S2 amp_sumn amp_outp {ldc}
* outputs: next stage (C1 + C2), its bottom plates (16.4 fF drawn, 2 x 3 fF of wire, 2 closed sampling
* gates and 6 off gate sides, 42 fF), two stage 2 comparators (19.4 fF), the output short and the S2D
* transfer gate off (3.4 fF), and 10 fF of wire
XAMP_C1P amp_outp vcm cap_cmim w=12.86u l=12.86u
XAMP_C2P amp_outp vcm cap_cmim w=12.86u l=12.86u
XAMP_C1N amp_outn vcm cap_cmim w=12.86u l=12.86u
XAMP_C2N amp_outn vcm cap_cmim w=12.86u l=12.86u
XAMP_BP amp_outp 0 cparasitic c=42f
XAMP_BN amp_outn 0 cparasitic c=42f
XAMP_KP amp_outp 0 cparasitic c=19.4f
XAMP_KN amp_outn 0 cparasitic c=19.4f
XAMP_SP amp_outp 0 cparasitic c=3.4f
XAMP_SN amp_outn 0 cparasitic c=3.4f
XAMP_WP amp_outp 0 cparasitic c=10f
XAMP_WN amp_outn 0 cparasitic c=10f
* summing nodes: the S2D top-plate gate off
XAMP_TP amp_sump 0 cparasitic c=1.7f
XAMP_TN amp_sumn 0 cparasitic c=1.7f
* bottom plates: 4 off gate sides and 3 fF of wire on C1's, 2 and 3 fF on C2's
XAMP_B1P amp_b1p 0 cparasitic c=9.8f
XAMP_B1N amp_b1n 0 cparasitic c=9.8f
XAMP_B2P amp_b2p 0 cparasitic c=6.4f
XAMP_B2N amp_b2n 0 cparasitic c=6.4f

* MDAC2 samples MDAC1's outputs in unity feedback, CMFB sharing
* The outputs it samples are taken as AC ground at VCM.
XUFB ufb_sump ufb_sumn ufb_outp ufb_outn ufb_otap ufb_otan ufb_b1p ufb_b1n ufb_b2p ufb_b2n
+ vcm vbn vbncas vbp vbpcas 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
* sampling gates, closed
XUFB_NS1P ufb_b1p dvdd vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUFB_PS1P ufb_b1p 0 vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUFB_NS2P ufb_b2p dvdd vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUFB_PS2P ufb_b2p 0 vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUFB_NS1N ufb_b1n dvdd vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUFB_PS1N ufb_b1n 0 vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUFB_NS2N ufb_b2n dvdd vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUFB_PS2N ufb_b2n 0 vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* probes
VPROBE_UFB_P ufb_outp ufb_otap dc 0 ac 0
VPROBE_UFB_N ufb_outn ufb_otan dc 0 ac 0
IPROBE_UFB_P 0 ufb_outp dc 0 ac 0
* settled CMFB charge
LUFB_P ufb_outp ufb_cm {ldc}
LUFB_N ufb_outn ufb_cm {ldc}
EUFB_CM ufb_cm ufb_shift vcm vbn 1
LUFB_CF ufb_shift xufb.vcmfb {ldc}
* outputs: two stage 1 comparators (19.4 fF), four off gate sides (feedback, output short and MDAC1's two
* sampling gates, 6.8 fF) and 10 fF of wire
XUFB_KP ufb_outp 0 cparasitic c=19.4f
XUFB_KN ufb_outn 0 cparasitic c=19.4f
XUFB_SP ufb_outp 0 cparasitic c=6.8f
XUFB_SN ufb_outn 0 cparasitic c=6.8f
XUFB_WP ufb_outp 0 cparasitic c=10f
XUFB_WN ufb_outn 0 cparasitic c=10f
* bottom plates: 4 off gate sides and 3 fF of wire on C1's, 2 and 3 fF on C2's
XUFB_B1P ufb_b1p 0 cparasitic c=9.8f
XUFB_B1N ufb_b1n 0 cparasitic c=9.8f
XUFB_B2P ufb_b2p 0 cparasitic c=6.4f
XUFB_B2N ufb_b2n 0 cparasitic c=6.4f

* OTA1 in the S2D transfer, MDAC1 capacitors floating, CMFB holding
XS2D s2d_sump s2d_sumn s2d_outp s2d_outn s2d_otap s2d_otan s2d_b1p s2d_b1n s2d_b2p s2d_b2n
+ vcm vbn vbncas vbp vbpcas dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
* the S2D's capacitors, 250 fF as in s2d: C3 on VCM, C4 across OTA1
XS2D_C3P s2d_topp vcm cap_cmim w=12.86u l=12.86u
XS2D_C4P s2d_topp s2d_c4p cap_cmim w=12.86u l=12.86u
XS2D_C3N s2d_topn s2d_c3n cap_cmim w=12.86u l=12.86u
XS2D_C4N s2d_topn s2d_c4n cap_cmim w=12.86u l=12.86u
* top-plate and transfer gates, closed
XS2D_NOP s2d_topp dvdd s2d_sump 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_POP s2d_topp 0 s2d_sump avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_NON s2d_topn dvdd s2d_sumn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_PON s2d_topn 0 s2d_sumn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_NX3 s2d_c3n dvdd vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_PX3 s2d_c3n 0 vcm avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_NXP s2d_c4p dvdd s2d_outn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_PXP s2d_c4p 0 s2d_outn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_NXN s2d_c4n dvdd s2d_outp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D_PXN s2d_c4n 0 s2d_outp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* probes
VPROBE_S2D_P s2d_outp s2d_otap dc 0 ac 0
VPROBE_S2D_N s2d_outn s2d_otan dc 0 ac 0
IPROBE_S2D_P 0 s2d_outp dc 0 ac 0
* settled CMFB charge, summing nodes, S2D top plates and floating bottom plates
LS2D_P s2d_outp s2d_cm {ldc}
LS2D_N s2d_outn s2d_cm {ldc}
ES2D_CM s2d_cm s2d_shift vcm vbn 1
LS2D_CF s2d_shift xs2d.vcmfb {ldc}
LS2D_S1 s2d_sump s2d_outn {ldc}
LS2D_S2 s2d_sumn s2d_outp {ldc}
LS2D_B1 s2d_b1p vcm {ldc}
LS2D_B2 s2d_b2p vcm {ldc}
LS2D_B3 s2d_b1n vcm {ldc}
LS2D_B4 s2d_b2n vcm {ldc}
* outputs: next stage as in the amplify state (500 fF and 42 fF), two stage 2 comparators (19.4 fF),
* MDAC1's feedback and output-short gates off (3.4 fF) and 10 fF of wire
XS2D_L1P s2d_outp vcm cap_cmim w=12.86u l=12.86u
XS2D_L2P s2d_outp vcm cap_cmim w=12.86u l=12.86u
XS2D_L1N s2d_outn vcm cap_cmim w=12.86u l=12.86u
XS2D_L2N s2d_outn vcm cap_cmim w=12.86u l=12.86u
XS2D_BP s2d_outp 0 cparasitic c=42f
XS2D_BN s2d_outn 0 cparasitic c=42f
XS2D_KP s2d_outp 0 cparasitic c=19.4f
XS2D_KN s2d_outn 0 cparasitic c=19.4f
XS2D_SP s2d_outp 0 cparasitic c=3.4f
XS2D_SN s2d_outn 0 cparasitic c=3.4f
XS2D_WP s2d_outp 0 cparasitic c=10f
XS2D_WN s2d_outn 0 cparasitic c=10f
* S2D top plates: tracking gate and holding NMOS off (1.85 fF) and 3 fF of wire
XS2D_TP s2d_topp 0 cparasitic c=4.85f
XS2D_TN s2d_topn 0 cparasitic c=4.85f
* C4 bottom plates: reset gate off; C3n bottom plate: four tap gates off and 5 fF of wire
XS2D_RP s2d_c4p 0 cparasitic c=1.7f
XS2D_RN s2d_c4n 0 cparasitic c=1.7f
XS2D_T3 s2d_c3n 0 cparasitic c=11.8f
* MDAC1's floating bottom plates: 5 off gate sides and 3 fF on C1's, 3 and 3 fF on C2's
XS2D_B1P s2d_b1p 0 cparasitic c=11.5f
XS2D_B1N s2d_b1n 0 cparasitic c=11.5f
XS2D_B2P s2d_b2p 0 cparasitic c=8.1f
XS2D_B2N s2d_b2n 0 cparasitic c=8.1f

.control
set num_threads=1
set worst_dm = 180
set worst_cm = 180

* bias currents only for the corners they were taken at
op
let temperature_error = abs(v(temperature)-corner_temp)
if temperature_error > 0.5
  set no_bias = 1
end
destroy all

if $?no_bias
  echo "no bias_gen currents for this corner (supply and temperature of no corner of this configuration)"
  set failed = 1
else
  * both rates, each state on its own: voltage, then current injection
  foreach rate 4k 400
    if $rate = 400
      alter ibp dc = $&unit_p_400
      alter ibn dc = $&unit_n_400
      alter ibf dc = $&follower_400
      alter ibd3 dc = $&unit_n_400
      let rest = 2*unit_n_400
      alter ibl3 dc = $&rest
      alter ibd4 dc = $&unit_pcas_400
      let rest = 2*unit_pcas_400
      alter ibl4 dc = $&rest
    end
    foreach state amp s2d ufb
      alter vprobe_{$state}_p acmag=1
      ac dec 20 10 1g
      set voltage_plot = $curplot
      alter vprobe_{$state}_p acmag=0
      alter iprobe_{$state}_p acmag=1
      ac dec 20 10 1g
      alter iprobe_{$state}_p acmag=0

      * return ratios, t differential and c common mode
      * The sum and the difference of the two sides separate the modes of a single-ended injection.
      let tv = -({$voltage_plot}.v({$state}_otap)-{$voltage_plot}.v({$state}_otan))/({$voltage_plot}.v({$state}_outp)-{$voltage_plot}.v({$state}_outn))
      let io = vprobe_{$state}_p#branch-vprobe_{$state}_n#branch
      let ti = io/(1-io)
      let t = (tv*ti-1)/(tv+ti+2)
      let tv = -({$voltage_plot}.v({$state}_otap)+{$voltage_plot}.v({$state}_otan))/({$voltage_plot}.v({$state}_outp)+{$voltage_plot}.v({$state}_outn))
      let io = vprobe_{$state}_p#branch+vprobe_{$state}_n#branch
      let ti = io/(1-io)
      let c = (tv*ti-1)/(tv+ti+2)

      * margins at the first unity crossing
      * The crossing is interpolated here, since meas would print every intermediate under one name.
      let f = real(frequency)
      let last = length(f)-2
      foreach mode t c
        let gain_db = db($mode)
        let margin = 180+180/pi*cph($mode)
        let k = 0
        while (k < last) & (gain_db[k+1] >= 0)
          let k = k+1
        end
        if (gain_db[k] >= 0) & (gain_db[k+1] < 0)
          let x = gain_db[k]/(gain_db[k]-gain_db[k+1])
          let crossover = f[k]*(f[k+1]/f[k])^x
          let pm = margin[k]+x*(margin[k+1]-margin[k])
          strcmp other_mode $mode t
          if $other_mode = 0
            echo "phase_margin_{$state}_{$rate}_deg = $&pm"
            echo "crossover_{$state}_{$rate}_hz = $&crossover"
            let worst = $worst_dm
            if pm < worst
              set worst_dm = $&pm
            end
          else
            echo "cm_phase_margin_{$state}_{$rate}_deg = $&pm"
            echo "cm_crossover_{$state}_{$rate}_hz = $&crossover"
            let worst = $worst_cm
            if pm < worst
              set worst_cm = $&pm
            end
          end
        else
          echo "no unity crossing of the $mode loop in state $state at $rate"
          set failed = 1
        end
      end
    end
  end
end

if $?failed
  echo "some loop has no crossing, or no bias, so no worst margin is given"
else
  echo "phase_margin_deg = $worst_dm"
  echo "cm_phase_margin_deg = $worst_cm"
end
rusage all
.endc
.end
