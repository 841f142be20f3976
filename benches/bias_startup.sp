bias_gen start-up from power-down release and from a supply ramp

* timing
.param tevent=20u tramp=10u
.csparam tev={tevent}

* copy a: supplies up, sleep released at tevent
VAVDDA avdda 0 {vdd}
VDVDDA dvdda 0 {dvdd}
VSLPA sleepa_in 0 pwl(0 {dvdd} {tevent} {dvdd} {tevent+2n} 0)
VRATEA ratea_in 0 {dvdd}
XDSA sleepa_in sleepa sleepa_b dvdda 0 drivers
XDRA ratea_in ratea ratea_b dvdda 0 drivers
XLSA sleepa sleepa_b sleepa_av sleepa_av_b avdda 0 level_shift
XLRA ratea ratea_b ratea_av ratea_av_b avdda 0 level_shift
XBA vbna vbncasa vbpa vbpcasa ratea_av sleepa_av sleepa_av_b avdda 0 bias_gen

* copy b: both supplies ramp from 0 over tramp, sleep low
VAVDDB avddb 0 pwl(0 0 {tevent} 0 {tevent+tramp} {vdd})
VDVDDB dvddb 0 pwl(0 0 {tevent} 0 {tevent+tramp} {dvdd})
VSLPB sleepb_in 0 0
VRATEB rateb_in 0 pwl(0 0 {tevent} 0 {tevent+tramp} {dvdd})
XDSB sleepb_in sleepb sleepb_b dvddb 0 drivers
XDRB rateb_in rateb rateb_b dvddb 0 drivers
XLSB sleepb sleepb_b sleepb_av sleepb_av_b avddb 0 level_shift
XLRB rateb rateb_b rateb_av rateb_av_b avddb 0 level_shift
XBB vbnb vbncasb vbpb vbpcasb rateb_av sleepb_av sleepb_av_b avddb 0 bias_gen

* gate load of two OTAs and their CMFBs
CNA vbna 0 0.5p
CNCA vbncasa 0 0.5p
CPA vbpa 0 0.5p
CPCA vbpcasa 0 0.5p
CNB vbnb 0 0.5p
CNCB vbncasb 0 0.5p
CPB vbpb 0 0.5p
CPCB vbpcasb 0 0.5p

* measured unit mirrors: cascoded sinks into 0.45 V, cascoded sources into 0.75 V
* In copy b the drain levels ramp with the supplies, so no drain junction is forward biased.
XN1A sna vbna 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2A dna vbncasa sna 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VINA outna dna 0
VONA outna 0 0.45
XP1A spa vbpa avdda avdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2A dpa vbpcasa spa avdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VIPA dpa outpa 0
VOPA outpa 0 0.75
XN1B snb vbnb 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2B dnb vbncasb snb 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VINB outnb dnb 0
VONB outnb 0 pwl(0 0 {tevent} 0 {tevent+tramp} 0.45)
XP1B spb vbpb avddb avddb sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2B dpb vbpcasb spb avddb sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VIPB dpb outpb 0
VOPB outpb 0 pwl(0 0 {tevent} 0 {tevent+tramp} 0.75)

* further unit mirrors, unmeasured
XN3A dn3a vbna 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4A dn3a vbncasa dn4a 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN4A dn4a 0 0.6
XP3A dp3a vbpa avdda avdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4A dp4a vbpcasa dp3a avdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VP4A dp4a 0 0.6
XN3B dn3b vbnb 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4B dn3b vbncasb dn4b 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN4B dn4b 0 pwl(0 0 {tevent} 0 {tevent+tramp} 0.6)
XP3B dp3b vbpb avddb avddb sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4B dp4b vbpcasb dp3b avddb sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VP4B dp4b 0 pwl(0 0 {tevent} 0 {tevent+tramp} 0.6)

* loads on the unused shifter outputs
CRA ratea_av_b 0 5f
CRB rateb_av_b 0 5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vina) i(vipa) i(vinb) i(vipb)
tran 50n 400u 0 200n

* Start-up of a copy is the last time one of its measured unit currents is more than 5%
* from its value at the end of the run, counted from tevent.
let n = length(time) - 1
let release = 0
foreach meter vina vipa
  let cur = i($meter)
  let off = abs(cur - cur[n]) gt 0.05*abs(cur[n])
  let tlast = vecmax(time*off) - tev
  if tlast > release
    let release = tlast
  end
end
let ramp = 0
foreach meter vinb vipb
  let cur = i($meter)
  let off = abs(cur - cur[n]) gt 0.05*abs(cur[n])
  let tlast = vecmax(time*off) - tev
  if tlast > ramp
    let ramp = tlast
  end
end
let release_us = release*1e6
let ramp_us = ramp*1e6
let startup_us = release_us
if ramp_us > release_us
  let startup_us = ramp_us
end
echo "startup_release_us = $&release_us"
echo "startup_ramp_us = $&ramp_us"
echo "startup_us = $&startup_us"
.endc
.end
