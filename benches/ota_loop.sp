OTA loop phase margins with the stage loads

.param ldc=1e12
.options sparse

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* taps at mid-scale through 100k
VAIN ain_pin 0 0.6
RAIN ain_pin ain 100k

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

* bias and thresholds, awake
* The rate pin starts high (4 kS/s) and the control section pulls it low for the 400 S/s pass.
VRATE rate 0 {dvdd}
XBIAS vbn vbncas vbp vbpcas rate 0 dvdd avdd 0 bias_gen
XLADDER vrefp vrefn thh thl 0 dvdd avdd 0 ladder

* Each mdac_core brings its OTA outputs out on ota_outp and ota_outn, so the loop is broken at those pins
* and one single-ended injection gives both the differential and the common-mode return ratio
* (Middlebrook's double injection). The charge that the switched CMFB settles to is stood in for by a
* DC-only path that holds out_cm - vcmfb = vcm - vbn, because SPICE finds no operating point on a node
* held only by capacitors. The same holds for summing nodes and bottom plates that only open switches reach.
* Switch controls sit at the rails for the state of each run: "dvdd 0" closes a switch, "0 dvdd" opens it.
* The deck holds the macro twice, in phase 3 (MDAC1 amplifies, MDAC2 samples it in unity feedback) and
* in phase 1 (OTA1 in the S2D transfer, MDAC2 samples it).

* MDAC1 amplifies with d = +1, CMFB holding
XAMP amp_sump amp_sumn amp_outp amp_outn amp_otap amp_otan amp_b1p amp_b1n amp_b2p amp_b2n
+ vcm vbn vbncas vbp vbpcas dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
XAMP_SW amp_sump amp_sumn amp_outp amp_outn amp_b1p amp_b1n amp_b2p amp_b2n ufb_outp ufb_outn vrefp vrefn vcm
+ 0 dvdd dvdd 0 dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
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
* S2D tracking tap 0, top plates on VCM
XTRACK ain ain ain ain vcm amp_sump amp_sumn amp_outp amp_outn dvdd 0 0 dvdd 0 dvdd 0 dvdd
+ 0 dvdd dvdd 0 0 dvdd 0 dvdd avdd 0 s2d
* stage 2 comparators, idle
XAMP_CH amp_outp amp_outn thh thl vcm 0 avdd 0 0 amp_qh avdd 0 comparator_sa
XAMP_CL amp_outp amp_outn thl thh vcm 0 avdd 0 0 amp_ql avdd 0 comparator_sa
XAMP_WP amp_outp 0 cparasitic c=10f
XAMP_WN amp_outn 0 cparasitic c=10f

* MDAC2 samples the MDAC1 outputs in unity feedback, CMFB sharing
XUFB ufb_sump ufb_sumn ufb_outp ufb_outn ufb_otap ufb_otan ufb_b1p ufb_b1n ufb_b2p ufb_b2n
+ vcm vbn vbncas vbp vbpcas 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
XUFB_SW ufb_sump ufb_sumn ufb_outp ufb_outn ufb_b1p ufb_b1n ufb_b2p ufb_b2n amp_outp amp_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
* probes
VPROBE_UFB_P ufb_outp ufb_otap dc 0 ac 0
VPROBE_UFB_N ufb_outn ufb_otan dc 0 ac 0
IPROBE_UFB_P 0 ufb_outp dc 0 ac 0
* settled CMFB charge
LUFB_P ufb_outp ufb_cm {ldc}
LUFB_N ufb_outn ufb_cm {ldc}
EUFB_CM ufb_cm ufb_shift vcm vbn 1
LUFB_CF ufb_shift xufb.vcmfb {ldc}
* stage 1 comparators, idle
XUFB_CH ufb_outp ufb_outn thh thl vcm 0 avdd 0 0 ufb_qh avdd 0 comparator_sa
XUFB_CL ufb_outp ufb_outn thl thh vcm 0 avdd 0 0 ufb_ql avdd 0 comparator_sa
XUFB_WP ufb_outp 0 cparasitic c=10f
XUFB_WN ufb_outn 0 cparasitic c=10f

* OTA1 in the S2D transfer, MDAC1 capacitors floating, CMFB holding
XS2D s2d_sump s2d_sumn s2d_outp s2d_outn s2d_otap s2d_otan s2d_b1p s2d_b1n s2d_b2p s2d_b2n
+ vcm vbn vbncas vbp vbpcas dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
XS2D_SW s2d_sump s2d_sumn s2d_outp s2d_outn s2d_b1p s2d_b1n s2d_b2p s2d_b2n load_outp load_outn vrefp vrefn vcm
+ 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
* probes
VPROBE_S2D_P s2d_outp s2d_otap dc 0 ac 0
VPROBE_S2D_N s2d_outn s2d_otan dc 0 ac 0
IPROBE_S2D_P 0 s2d_outp dc 0 ac 0
* settled CMFB charge, summing nodes and floating bottom plates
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
* S2D in transfer: top plates on OTA1, C4 across it, C3n bottom at VCM
XTRANSFER ain ain ain ain vcm s2d_sump s2d_sumn s2d_outp s2d_outn 0 dvdd 0 dvdd 0 dvdd 0 dvdd
+ dvdd 0 0 dvdd dvdd 0 0 dvdd avdd 0 s2d
* stage 2 comparators, idle
XS2D_CH s2d_outp s2d_outn thh thl vcm 0 avdd 0 0 s2d_qh avdd 0 comparator_sa
XS2D_CL s2d_outp s2d_outn thl thh vcm 0 avdd 0 0 s2d_ql avdd 0 comparator_sa
XS2D_WP s2d_outp 0 cparasitic c=10f
XS2D_WN s2d_outn 0 cparasitic c=10f

* MDAC2 samples the OTA1 outputs, CMFB sharing
XLOAD load_sump load_sumn load_outp load_outn load_outp load_outn load_b1p load_b1n load_b2p load_b2n
+ vcm vbn vbncas vbp vbpcas 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
XLOAD_SW load_sump load_sumn load_outp load_outn load_b1p load_b1n load_b2p load_b2n s2d_outp s2d_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
* settled CMFB charge
LLOAD_P load_outp load_cm {ldc}
LLOAD_N load_outn load_cm {ldc}
ELOAD_CM load_cm load_shift vcm vbn 1
LLOAD_CF load_shift xload.vcmfb {ldc}
* stage 1 comparators, idle
XLOAD_CH load_outp load_outn thh thl vcm 0 avdd 0 0 load_qh avdd 0 comparator_sa
XLOAD_CL load_outp load_outn thl thh vcm 0 avdd 0 0 load_ql avdd 0 comparator_sa
XLOAD_WP load_outp 0 cparasitic c=10f
XLOAD_WN load_outn 0 cparasitic c=10f

.control
set num_threads=1
set worst_dm = 180
set worst_cm = 180

* both rates, each state on its own: voltage, then current injection
foreach rate 4k 400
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
  alter vrate dc=0
end

if $?failed
  echo "some loop has no crossing, so no worst margin is given"
else
  echo "phase_margin_deg = $worst_dm"
  echo "cm_phase_margin_deg = $worst_cm"
end
rusage all
.endc
.end
