Local loop phase margins: OTA gain boosters and the bias follower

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

* The macro in phase 3, as in ota_loop, so bias_gen carries exactly its two OTAs and their CMFB.

* MDAC1 amplifies with d = +1, CMFB holding
XAMP amp_sump amp_sumn amp_outp amp_outn amp_outp amp_outn amp_b1p amp_b1n amp_b2p amp_b2n
+ vcm vbn vbncas vbp vbpcas dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
XAMP_SW amp_sump amp_sumn amp_outp amp_outn amp_b1p amp_b1n amp_b2p amp_b2n ufb_outp ufb_outn vrefp vrefn vcm
+ 0 dvdd dvdd 0 dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
LAMP_P amp_outp amp_cm {ldc}
LAMP_N amp_outn amp_cm {ldc}
EAMP_CM amp_cm amp_shift vcm vbn 1
LAMP_CF amp_shift xamp.vcmfb {ldc}
LAMP_S1 amp_sump amp_outn {ldc}
LAMP_S2 amp_sumn amp_outp {ldc}
XTRACK ain ain ain ain vcm amp_sump amp_sumn amp_outp amp_outn dvdd 0 0 dvdd 0 dvdd 0 dvdd
+ 0 dvdd dvdd 0 0 dvdd 0 dvdd avdd 0 s2d
XAMP_CH amp_outp amp_outn thh thl vcm 0 avdd 0 0 amp_qh avdd 0 comparator_sa
XAMP_CL amp_outp amp_outn thl thh vcm 0 avdd 0 0 amp_ql avdd 0 comparator_sa
XAMP_WP amp_outp 0 cparasitic c=10f
XAMP_WN amp_outn 0 cparasitic c=10f

* MDAC2 samples the MDAC1 outputs in unity feedback, CMFB sharing
XUFB ufb_sump ufb_sumn ufb_outp ufb_outn ufb_outp ufb_outn ufb_b1p ufb_b1n ufb_b2p ufb_b2n
+ vcm vbn vbncas vbp vbpcas 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
XUFB_SW ufb_sump ufb_sumn ufb_outp ufb_outn ufb_b1p ufb_b1n ufb_b2p ufb_b2n amp_outp amp_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
LUFB_P ufb_outp ufb_cm {ldc}
LUFB_N ufb_outn ufb_cm {ldc}
EUFB_CM ufb_cm ufb_shift vcm vbn 1
LUFB_CF ufb_shift xufb.vcmfb {ldc}
XUFB_CH ufb_outp ufb_outn thh thl vcm 0 avdd 0 0 ufb_qh avdd 0 comparator_sa
XUFB_CL ufb_outp ufb_outn thl thh vcm 0 avdd 0 0 ufb_ql avdd 0 comparator_sa
XUFB_WP ufb_outp 0 cparasitic c=10f
XUFB_WN ufb_outn 0 cparasitic c=10f

* loop breaks
* Each loop is broken at the gate of one device: XM16 (sinkn side) and XM21 (sinkp side) of each OTA's
* boosters, and XMF in bias_gen. Neither cell can hold a probe, so a replica of the device is placed here
* with its gate on the break, takes over every instance parameter of the original at run time and the
* original is scaled to 1e-6 of itself. A singular gate node stops the op at a scale of zero.
XREPLICA_AMP_N xamp.xota.boostn break_amp_n xamp.xota.bsn avdd sg13_lv_pmos w=1u l=1u
XREPLICA_AMP_P xamp.xota.boostp break_amp_p xamp.xota.bsp avdd sg13_lv_pmos w=1u l=1u
XREPLICA_UFB_N xufb.xota.boostn break_ufb_n xufb.xota.bsn avdd sg13_lv_pmos w=1u l=1u
XREPLICA_UFB_P xufb.xota.boostp break_ufb_p xufb.xota.bsp avdd sg13_lv_pmos w=1u l=1u
XREPLICA_FOLLOWER xbias.fd break_follower vbn 0 sg13_lv_nmos w=1u l=1u
VBREAK_AMP_N break_amp_n xamp.xota.sinkn dc 0 ac 0
VBREAK_AMP_P break_amp_p xamp.xota.sinkp dc 0 ac 0
VBREAK_UFB_N break_ufb_n xufb.xota.sinkn dc 0 ac 0
VBREAK_UFB_P break_ufb_p xufb.xota.sinkp dc 0 ac 0
VBREAK_FOLLOWER break_follower xbias.d1 dc 0 ac 0
IBREAK_AMP_N 0 break_amp_n dc 0 ac 0
IBREAK_AMP_P 0 break_amp_p dc 0 ac 0
IBREAK_UFB_N 0 break_ufb_n dc 0 ac 0
IBREAK_UFB_P 0 break_ufb_p dc 0 ac 0
IBREAK_FOLLOWER 0 break_follower dc 0 ac 0

.control
set num_threads=1
set worst_booster = 180
set worst_follower = 180

* replicas take over
foreach param w l nf mult as ad ps pd dta delvto factuo
  let value = @n.xamp.xota.xm16.nsg13_lv_pmos[$param]
  alter @n.xreplica_amp_n.nsg13_lv_pmos[$param] = $&value
  let value = @n.xamp.xota.xm21.nsg13_lv_pmos[$param]
  alter @n.xreplica_amp_p.nsg13_lv_pmos[$param] = $&value
  let value = @n.xufb.xota.xm16.nsg13_lv_pmos[$param]
  alter @n.xreplica_ufb_n.nsg13_lv_pmos[$param] = $&value
  let value = @n.xufb.xota.xm21.nsg13_lv_pmos[$param]
  alter @n.xreplica_ufb_p.nsg13_lv_pmos[$param] = $&value
  let value = @n.xbias.xmf.nsg13_lv_nmos[$param]
  alter @n.xreplica_follower.nsg13_lv_nmos[$param] = $&value
end
alter @n.xamp.xota.xm16.nsg13_lv_pmos[mult] = 1e-6
alter @n.xamp.xota.xm21.nsg13_lv_pmos[mult] = 1e-6
alter @n.xufb.xota.xm16.nsg13_lv_pmos[mult] = 1e-6
alter @n.xufb.xota.xm21.nsg13_lv_pmos[mult] = 1e-6
alter @n.xbias.xmf.nsg13_lv_nmos[mult] = 1e-6

* both rates, voltage then current injection at each break
foreach rate 4k 400
  foreach loop amp_n amp_p ufb_n ufb_p follower
    alter vbreak_$loop acmag=1
    ac dec 20 10 10g
    set voltage_plot = $curplot
    alter vbreak_$loop acmag=0
    alter ibreak_$loop acmag=1
    ac dec 20 10 10g
    alter ibreak_$loop acmag=0

    * return ratio, driver side over the gate side
    strcmp other_loop $loop amp_n
    if $other_loop = 0
      let tv = -{$voltage_plot}.v(xamp.xota.sinkn)/{$voltage_plot}.v(break_amp_n)
    end
    strcmp other_loop $loop amp_p
    if $other_loop = 0
      let tv = -{$voltage_plot}.v(xamp.xota.sinkp)/{$voltage_plot}.v(break_amp_p)
    end
    strcmp other_loop $loop ufb_n
    if $other_loop = 0
      let tv = -{$voltage_plot}.v(xufb.xota.sinkn)/{$voltage_plot}.v(break_ufb_n)
    end
    strcmp other_loop $loop ufb_p
    if $other_loop = 0
      let tv = -{$voltage_plot}.v(xufb.xota.sinkp)/{$voltage_plot}.v(break_ufb_p)
    end
    strcmp other_loop $loop follower
    if $other_loop = 0
      let tv = -{$voltage_plot}.v(xbias.d1)/{$voltage_plot}.v(break_follower)
    end
    let io = vbreak_{$loop}#branch
    let ti = io/(1-io)
    let t = (tv*ti-1)/(tv+ti+2)
    * margin at the first unity crossing
    let f = real(frequency)
    let last = length(f)-2
    let gain_db = db(t)
    let margin = 180+180/pi*cph(t)
    let k = 0
    while (k < last) & (gain_db[k+1] >= 0)
      let k = k+1
    end
    if (gain_db[k] >= 0) & (gain_db[k+1] < 0)
      let x = gain_db[k]/(gain_db[k]-gain_db[k+1])
      let crossover = f[k]*(f[k+1]/f[k])^x
      let pm = margin[k]+x*(margin[k+1]-margin[k])
      let low_db = gain_db[0]
      strcmp other_loop $loop follower
      if $other_loop = 0
        echo "follower_phase_margin_{$rate}_deg = $&pm"
        echo "follower_crossover_{$rate}_hz = $&crossover"
        echo "follower_dc_gain_{$rate}_db = $&low_db"
        let worst = $worst_follower
        if pm < worst
          set worst_follower = $&pm
        end
      else
        echo "booster_phase_margin_{$loop}_{$rate}_deg = $&pm"
        echo "booster_crossover_{$loop}_{$rate}_hz = $&crossover"
        echo "booster_dc_gain_{$loop}_{$rate}_db = $&low_db"
        let worst = $worst_booster
        if pm < worst
          set worst_booster = $&pm
        end
      end
    else
      echo "no unity crossing of the $loop loop at $rate"
      set failed = 1
    end
  end
  alter vrate dc=0
end

if $?failed
  echo "some loop has no crossing, so no worst margin is given"
else
  echo "booster_phase_margin_deg = $worst_booster"
  echo "follower_phase_margin_deg = $worst_follower"
end
rusage all
.endc
.end
