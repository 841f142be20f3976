* Switch sequence of the residue bench, one driver input a source
* Clock k starts at at(k). The wait takes clocks 0 to 39 and its last phase samples the first case; every
* further case runs phases 8, 1 and 2, so sources that only follow the phase repeat every 24 clocks from
* just after clock 40 (r=), and the DAC and tap sources list each case.

* S2D tap 0, tracking from clock 1 of phase 2 to the end of phase 8
Vtap0 tap0_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1)} 0 {at(1)+tr} {hi}
+ {at(40)} {hi} {at(40)+tr} 0
+ {at(49)} 0 {at(49)+tr} {hi}
+ {at(64)} {hi} {at(64)+tr} 0) r={at(40)+tr}

* S2D C4 reset, with the tap
Vc4rst c4rst_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1)} 0 {at(1)+tr} {hi}
+ {at(40)} {hi} {at(40)+tr} 0
+ {at(49)} 0 {at(49)+tr} {hi}
+ {at(64)} {hi} {at(64)+tr} 0) r={at(40)+tr}

* S2D top plates at VCM while tracking
Vtrk trk_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1)} 0 {at(1)+tr} {hi}
+ {at(32)} {hi} {at(32)+tr} 0
+ {at(40)+tr} 0
+ {at(49)} 0 {at(49)+tr} {hi}
+ {at(56)} {hi} {at(56)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* S2D top plates on OTA1 from clock 1 of phase 8 to the end of phase 1
Vtop top_in 0 pwl(0 0
+ {at(33)} 0 {at(33)+tr} {hi}
+ {at(40)+tr} {hi}
+ {at(48)} {hi} {at(48)+tr} 0
+ {at(57)} 0 {at(57)+tr} {hi}
+ {at(64)+tr} {hi}) r={at(40)+tr}

* S2D transfer in phase 1
Vxfer xfer_in 0 pwl(0 0
+ {at(40)+tr} 0 {at(41)} 0 {at(41)+tr} {hi}
+ {at(48)} {hi} {at(48)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC1 bottom plates at VCM in the wait and in phase 8
Vrst1 rst1_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1)} 0 {at(1)+tr} {hi}
+ {at(8)} {hi} {at(8)+tr} 0 {at(9)} 0 {at(9)+tr} {hi}
+ {at(16)} {hi} {at(16)+tr} 0 {at(17)} 0 {at(17)+tr} {hi}
+ {at(24)} {hi} {at(24)+tr} 0 {at(25)} 0 {at(25)+tr} {hi}
+ {at(32)} {hi} {at(32)+tr} 0 {at(33)} 0 {at(33)+tr} {hi}
+ {at(40)} {hi} {at(40)+tr} 0
+ {at(57)} 0 {at(57)+tr} {hi}
+ {at(64)} {hi} {at(64)+tr} 0) r={at(40)+tr}

* MDAC1 unity feedback, opened at clock 7 of phases 2 and 8
Vufb1 ufb1_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1)} 0 {at(1)+tr} {hi}
+ {at(8)} {hi} {at(8)+tr} 0 {at(9)} 0 {at(9)+tr} {hi}
+ {at(16)} {hi} {at(16)+tr} 0 {at(17)} 0 {at(17)+tr} {hi}
+ {at(24)} {hi} {at(24)+tr} 0 {at(25)} 0 {at(25)+tr} {hi}
+ {at(32)} {hi} {at(32)+tr} 0 {at(33)} 0 {at(33)+tr} {hi} {at(39)} {hi} {at(39)+tr} 0
+ {at(40)+tr} 0
+ {at(49)} 0 {at(49)+tr} {hi} {at(55)} {hi} {at(55)+tr} 0
+ {at(57)} 0 {at(57)+tr} {hi} {at(63)} {hi} {at(63)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC1 samples OTA2 in phase 2
Vsamp1 samp1_in 0 pwl(0 0
+ {at(40)+tr} 0
+ {at(49)} 0 {at(49)+tr} {hi}
+ {at(56)} {hi} {at(56)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* OTA1 output short
Vosh1 osh1_in 0 pwl(0 0
+ {at(39.5)} 0 {at(39.5)+tr} {hi}
+ {at(40)+tr} {hi} {at(41)} {hi} {at(41)+tr} 0
+ {at(55.5)} 0 {at(55.5)+tr} {hi}
+ {at(57)} {hi} {at(57)+tr} 0 {at(63.5)} 0 {at(63.5)+tr} {hi}
+ {at(64)+tr} {hi}) r={at(40)+tr}

* MDAC1 CMFB charge, parked on between refreshes
Vchg1 chg1_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1.5)} 0 {at(1.5)+tr} {hi} {at(2)} {hi} {at(2)+tr} 0 {at(3.5)} 0 {at(3.5)+tr} {hi} {at(4)} {hi} {at(4)+tr} 0 {at(5.5)} 0 {at(5.5)+tr} {hi} {at(6)} {hi} {at(6)+tr} 0 {at(7.5)} 0 {at(7.5)+tr} {hi}
+ {at(8)} {hi} {at(8)+tr} 0 {at(9.5)} 0 {at(9.5)+tr} {hi} {at(10)} {hi} {at(10)+tr} 0 {at(11.5)} 0 {at(11.5)+tr} {hi} {at(12)} {hi} {at(12)+tr} 0 {at(13.5)} 0 {at(13.5)+tr} {hi} {at(14)} {hi} {at(14)+tr} 0 {at(15.5)} 0 {at(15.5)+tr} {hi}
+ {at(16)} {hi} {at(16)+tr} 0 {at(17.5)} 0 {at(17.5)+tr} {hi} {at(18)} {hi} {at(18)+tr} 0 {at(19.5)} 0 {at(19.5)+tr} {hi} {at(20)} {hi} {at(20)+tr} 0 {at(21.5)} 0 {at(21.5)+tr} {hi} {at(22)} {hi} {at(22)+tr} 0 {at(23.5)} 0 {at(23.5)+tr} {hi}
+ {at(24)} {hi} {at(24)+tr} 0 {at(25.5)} 0 {at(25.5)+tr} {hi} {at(26)} {hi} {at(26)+tr} 0 {at(27.5)} 0 {at(27.5)+tr} {hi} {at(28)} {hi} {at(28)+tr} 0 {at(29.5)} 0 {at(29.5)+tr} {hi} {at(30)} {hi} {at(30)+tr} 0 {at(31.5)} 0 {at(31.5)+tr} {hi}
+ {at(32)} {hi} {at(32)+tr} 0 {at(33.5)} 0 {at(33.5)+tr} {hi} {at(34)} {hi} {at(34)+tr} 0 {at(35.5)} 0 {at(35.5)+tr} {hi} {at(36)} {hi} {at(36)+tr} 0 {at(37.5)} 0 {at(37.5)+tr} {hi}
+ {at(40)+tr} {hi}
+ {at(49)} {hi} {at(49)+tr} 0 {at(50.5)} 0 {at(50.5)+tr} {hi} {at(51)} {hi} {at(51)+tr} 0 {at(52.5)} 0 {at(52.5)+tr} {hi}
+ {at(57)} {hi} {at(57)+tr} 0 {at(58.5)} 0 {at(58.5)+tr} {hi} {at(59)} {hi} {at(59)+tr} 0 {at(60.5)} 0 {at(60.5)+tr} {hi}
+ {at(64)+tr} {hi}) r={at(40)+tr}

* MDAC1 CMFB share
Vshr1 shr1_in 0 pwl(0 0
+ {at(0.5)} 0 {at(0.5)+tr} {hi} {at(1)} {hi} {at(1)+tr} 0 {at(2.5)} 0 {at(2.5)+tr} {hi} {at(3)} {hi} {at(3)+tr} 0 {at(4.5)} 0 {at(4.5)+tr} {hi} {at(5)} {hi} {at(5)+tr} 0 {at(6.5)} 0 {at(6.5)+tr} {hi} {at(7)} {hi} {at(7)+tr} 0
+ {at(8.5)} 0 {at(8.5)+tr} {hi} {at(9)} {hi} {at(9)+tr} 0 {at(10.5)} 0 {at(10.5)+tr} {hi} {at(11)} {hi} {at(11)+tr} 0 {at(12.5)} 0 {at(12.5)+tr} {hi} {at(13)} {hi} {at(13)+tr} 0 {at(14.5)} 0 {at(14.5)+tr} {hi} {at(15)} {hi} {at(15)+tr} 0
+ {at(16.5)} 0 {at(16.5)+tr} {hi} {at(17)} {hi} {at(17)+tr} 0 {at(18.5)} 0 {at(18.5)+tr} {hi} {at(19)} {hi} {at(19)+tr} 0 {at(20.5)} 0 {at(20.5)+tr} {hi} {at(21)} {hi} {at(21)+tr} 0 {at(22.5)} 0 {at(22.5)+tr} {hi} {at(23)} {hi} {at(23)+tr} 0
+ {at(24.5)} 0 {at(24.5)+tr} {hi} {at(25)} {hi} {at(25)+tr} 0 {at(26.5)} 0 {at(26.5)+tr} {hi} {at(27)} {hi} {at(27)+tr} 0 {at(28.5)} 0 {at(28.5)+tr} {hi} {at(29)} {hi} {at(29)+tr} 0 {at(30.5)} 0 {at(30.5)+tr} {hi} {at(31)} {hi} {at(31)+tr} 0
+ {at(32.5)} 0 {at(32.5)+tr} {hi} {at(33)} {hi} {at(33)+tr} 0 {at(34.5)} 0 {at(34.5)+tr} {hi} {at(35)} {hi} {at(35)+tr} 0 {at(36.5)} 0 {at(36.5)+tr} {hi} {at(37)} {hi} {at(37)+tr} 0
+ {at(40)+tr} 0
+ {at(49.5)} 0 {at(49.5)+tr} {hi} {at(50)} {hi} {at(50)+tr} 0 {at(51.5)} 0 {at(51.5)+tr} {hi} {at(52)} {hi} {at(52)+tr} 0
+ {at(57.5)} 0 {at(57.5)+tr} {hi} {at(58)} {hi} {at(58)+tr} 0 {at(59.5)} 0 {at(59.5)+tr} {hi} {at(60)} {hi} {at(60)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC1 CMFB reset in clock 1 of the last wait phase
Vcmr1 cmr1_in 0 pwl(0 0
+ {at(33)} 0 {at(33)+tr} {hi} {at(34)} {hi} {at(34)+tr} 0
+ {at(40)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC2 bottom plates at VCM in the wait
Vrst2 rst2_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1)} 0 {at(1)+tr} {hi}
+ {at(8)} {hi} {at(8)+tr} 0 {at(9)} 0 {at(9)+tr} {hi}
+ {at(16)} {hi} {at(16)+tr} 0 {at(17)} 0 {at(17)+tr} {hi}
+ {at(24)} {hi} {at(24)+tr} 0 {at(25)} 0 {at(25)+tr} {hi}
+ {at(32)} {hi} {at(32)+tr} 0 {at(33)} 0 {at(33)+tr} {hi}
+ {at(40)} {hi} {at(40)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC2 unity feedback, opened at clock 7 of phase 1
Vufb2 ufb2_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1)} 0 {at(1)+tr} {hi}
+ {at(8)} {hi} {at(8)+tr} 0 {at(9)} 0 {at(9)+tr} {hi}
+ {at(16)} {hi} {at(16)+tr} 0 {at(17)} 0 {at(17)+tr} {hi}
+ {at(24)} {hi} {at(24)+tr} 0 {at(25)} 0 {at(25)+tr} {hi}
+ {at(32)} {hi} {at(32)+tr} 0 {at(33)} 0 {at(33)+tr} {hi}
+ {at(40)} {hi} {at(40)+tr} 0 {at(41)} 0 {at(41)+tr} {hi} {at(47)} {hi} {at(47)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC2 samples OTA1 in phase 1
Vsamp2 samp2_in 0 pwl(0 0
+ {at(40)+tr} 0 {at(41)} 0 {at(41)+tr} {hi}
+ {at(48)} {hi} {at(48)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC2 feedback in phases 2 and 8
Vfb2 fb2_in 0 pwl(0 0
+ {at(40)+tr} 0
+ {at(49)} 0 {at(49)+tr} {hi}
+ {at(56)} {hi} {at(56)+tr} 0 {at(57)} 0 {at(57)+tr} {hi}
+ {at(64)} {hi} {at(64)+tr} 0) r={at(40)+tr}

* OTA2 output short
Vosh2 osh2_in 0 pwl(0 0
+ {at(40)+tr} 0 {at(47.5)} 0 {at(47.5)+tr} {hi}
+ {at(49)} {hi} {at(49)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC2 CMFB charge
Vchg2 chg2_in 0 pwl(0 {hi}
+ {at(0)} {hi} {at(0)+tr} 0 {at(1.5)} 0 {at(1.5)+tr} {hi} {at(2)} {hi} {at(2)+tr} 0 {at(3.5)} 0 {at(3.5)+tr} {hi} {at(4)} {hi} {at(4)+tr} 0 {at(5.5)} 0 {at(5.5)+tr} {hi} {at(6)} {hi} {at(6)+tr} 0 {at(7.5)} 0 {at(7.5)+tr} {hi}
+ {at(8)} {hi} {at(8)+tr} 0 {at(9.5)} 0 {at(9.5)+tr} {hi} {at(10)} {hi} {at(10)+tr} 0 {at(11.5)} 0 {at(11.5)+tr} {hi} {at(12)} {hi} {at(12)+tr} 0 {at(13.5)} 0 {at(13.5)+tr} {hi} {at(14)} {hi} {at(14)+tr} 0 {at(15.5)} 0 {at(15.5)+tr} {hi}
+ {at(16)} {hi} {at(16)+tr} 0 {at(17.5)} 0 {at(17.5)+tr} {hi} {at(18)} {hi} {at(18)+tr} 0 {at(19.5)} 0 {at(19.5)+tr} {hi} {at(20)} {hi} {at(20)+tr} 0 {at(21.5)} 0 {at(21.5)+tr} {hi} {at(22)} {hi} {at(22)+tr} 0 {at(23.5)} 0 {at(23.5)+tr} {hi}
+ {at(24)} {hi} {at(24)+tr} 0 {at(25.5)} 0 {at(25.5)+tr} {hi} {at(26)} {hi} {at(26)+tr} 0 {at(27.5)} 0 {at(27.5)+tr} {hi} {at(28)} {hi} {at(28)+tr} 0 {at(29.5)} 0 {at(29.5)+tr} {hi} {at(30)} {hi} {at(30)+tr} 0 {at(31.5)} 0 {at(31.5)+tr} {hi}
+ {at(32)} {hi} {at(32)+tr} 0 {at(33.5)} 0 {at(33.5)+tr} {hi} {at(34)} {hi} {at(34)+tr} 0 {at(35.5)} 0 {at(35.5)+tr} {hi} {at(36)} {hi} {at(36)+tr} 0 {at(37.5)} 0 {at(37.5)+tr} {hi}
+ {at(40)+tr} {hi} {at(41)} {hi} {at(41)+tr} 0 {at(42.5)} 0 {at(42.5)+tr} {hi} {at(43)} {hi} {at(43)+tr} 0 {at(44.5)} 0 {at(44.5)+tr} {hi}
+ {at(64)+tr} {hi}) r={at(40)+tr}

* MDAC2 CMFB share
Vshr2 shr2_in 0 pwl(0 0
+ {at(0.5)} 0 {at(0.5)+tr} {hi} {at(1)} {hi} {at(1)+tr} 0 {at(2.5)} 0 {at(2.5)+tr} {hi} {at(3)} {hi} {at(3)+tr} 0 {at(4.5)} 0 {at(4.5)+tr} {hi} {at(5)} {hi} {at(5)+tr} 0 {at(6.5)} 0 {at(6.5)+tr} {hi} {at(7)} {hi} {at(7)+tr} 0
+ {at(8.5)} 0 {at(8.5)+tr} {hi} {at(9)} {hi} {at(9)+tr} 0 {at(10.5)} 0 {at(10.5)+tr} {hi} {at(11)} {hi} {at(11)+tr} 0 {at(12.5)} 0 {at(12.5)+tr} {hi} {at(13)} {hi} {at(13)+tr} 0 {at(14.5)} 0 {at(14.5)+tr} {hi} {at(15)} {hi} {at(15)+tr} 0
+ {at(16.5)} 0 {at(16.5)+tr} {hi} {at(17)} {hi} {at(17)+tr} 0 {at(18.5)} 0 {at(18.5)+tr} {hi} {at(19)} {hi} {at(19)+tr} 0 {at(20.5)} 0 {at(20.5)+tr} {hi} {at(21)} {hi} {at(21)+tr} 0 {at(22.5)} 0 {at(22.5)+tr} {hi} {at(23)} {hi} {at(23)+tr} 0
+ {at(24.5)} 0 {at(24.5)+tr} {hi} {at(25)} {hi} {at(25)+tr} 0 {at(26.5)} 0 {at(26.5)+tr} {hi} {at(27)} {hi} {at(27)+tr} 0 {at(28.5)} 0 {at(28.5)+tr} {hi} {at(29)} {hi} {at(29)+tr} 0 {at(30.5)} 0 {at(30.5)+tr} {hi} {at(31)} {hi} {at(31)+tr} 0
+ {at(32.5)} 0 {at(32.5)+tr} {hi} {at(33)} {hi} {at(33)+tr} 0 {at(34.5)} 0 {at(34.5)+tr} {hi} {at(35)} {hi} {at(35)+tr} 0 {at(36.5)} 0 {at(36.5)+tr} {hi} {at(37)} {hi} {at(37)+tr} 0
+ {at(40)+tr} 0 {at(41.5)} 0 {at(41.5)+tr} {hi} {at(42)} {hi} {at(42)+tr} 0 {at(43.5)} 0 {at(43.5)+tr} {hi} {at(44)} {hi} {at(44)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC2 CMFB reset
Vcmr2 cmr2_in 0 pwl(0 0
+ {at(33)} 0 {at(33)+tr} {hi} {at(34)} {hi} {at(34)+tr} 0
+ {at(40)+tr} 0
+ {at(64)+tr} 0) r={at(40)+tr}

* MDAC2 DAC, d = +1
Vdacp2 dacp2_in 0 pwl(0 0
+ {at(49)} 0 {at(49)+tr} {up(d1)} {at(56)} {up(d1)} {at(56)+tr} 0 {at(57)} 0 {at(57)+tr} {up(d1)} {at(64)} {up(d1)} {at(64)+tr} 0
+ {at(73)} 0 {at(73)+tr} {up(d2)} {at(80)} {up(d2)} {at(80)+tr} 0 {at(81)} 0 {at(81)+tr} {up(d2)} {at(88)} {up(d2)} {at(88)+tr} 0
+ {at(97)} 0 {at(97)+tr} {up(d3)} {at(104)} {up(d3)} {at(104)+tr} 0 {at(105)} 0 {at(105)+tr} {up(d3)} {at(112)} {up(d3)} {at(112)+tr} 0
+ {at(121)} 0 {at(121)+tr} {up(d4)} {at(128)} {up(d4)} {at(128)+tr} 0 {at(129)} 0 {at(129)+tr} {up(d4)} {at(136)} {up(d4)} {at(136)+tr} 0
+ {at(145)} 0 {at(145)+tr} {up(d5)} {at(152)} {up(d5)} {at(152)+tr} 0 {at(153)} 0 {at(153)+tr} {up(d5)} {at(160)} {up(d5)} {at(160)+tr} 0
+ {at(169)} 0 {at(169)+tr} {up(d6)} {at(176)} {up(d6)} {at(176)+tr} 0 {at(177)} 0 {at(177)+tr} {up(d6)} {at(184)} {up(d6)} {at(184)+tr} 0
+ {at(193)} 0 {at(193)+tr} {up(d7)} {at(200)} {up(d7)} {at(200)+tr} 0 {at(201)} 0 {at(201)+tr} {up(d7)} {at(208)} {up(d7)} {at(208)+tr} 0
+ {at(217)} 0 {at(217)+tr} {up(d8)} {at(224)} {up(d8)} {at(224)+tr} 0 {at(225)} 0 {at(225)+tr} {up(d8)} {at(232)} {up(d8)} {at(232)+tr} 0
+ {at(241)} 0 {at(241)+tr} {up(d9)} {at(248)} {up(d9)} {at(248)+tr} 0)

* MDAC2 DAC, d = -1
Vdacm2 dacm2_in 0 pwl(0 0
+ {at(49)} 0 {at(49)+tr} {down(d1)} {at(56)} {down(d1)} {at(56)+tr} 0 {at(57)} 0 {at(57)+tr} {down(d1)} {at(64)} {down(d1)} {at(64)+tr} 0
+ {at(73)} 0 {at(73)+tr} {down(d2)} {at(80)} {down(d2)} {at(80)+tr} 0 {at(81)} 0 {at(81)+tr} {down(d2)} {at(88)} {down(d2)} {at(88)+tr} 0
+ {at(97)} 0 {at(97)+tr} {down(d3)} {at(104)} {down(d3)} {at(104)+tr} 0 {at(105)} 0 {at(105)+tr} {down(d3)} {at(112)} {down(d3)} {at(112)+tr} 0
+ {at(121)} 0 {at(121)+tr} {down(d4)} {at(128)} {down(d4)} {at(128)+tr} 0 {at(129)} 0 {at(129)+tr} {down(d4)} {at(136)} {down(d4)} {at(136)+tr} 0
+ {at(145)} 0 {at(145)+tr} {down(d5)} {at(152)} {down(d5)} {at(152)+tr} 0 {at(153)} 0 {at(153)+tr} {down(d5)} {at(160)} {down(d5)} {at(160)+tr} 0
+ {at(169)} 0 {at(169)+tr} {down(d6)} {at(176)} {down(d6)} {at(176)+tr} 0 {at(177)} 0 {at(177)+tr} {down(d6)} {at(184)} {down(d6)} {at(184)+tr} 0
+ {at(193)} 0 {at(193)+tr} {down(d7)} {at(200)} {down(d7)} {at(200)+tr} 0 {at(201)} 0 {at(201)+tr} {down(d7)} {at(208)} {down(d7)} {at(208)+tr} 0
+ {at(217)} 0 {at(217)+tr} {down(d8)} {at(224)} {down(d8)} {at(224)+tr} 0 {at(225)} 0 {at(225)+tr} {down(d8)} {at(232)} {down(d8)} {at(232)+tr} 0
+ {at(241)} 0 {at(241)+tr} {down(d9)} {at(248)} {down(d9)} {at(248)+tr} 0)

* MDAC2 DAC, d = 0
Vdacz2 dacz2_in 0 pwl(0 0
+ {at(49)} 0 {at(49)+tr} {zero(d1)} {at(56)} {zero(d1)} {at(56)+tr} 0 {at(57)} 0 {at(57)+tr} {zero(d1)} {at(64)} {zero(d1)} {at(64)+tr} 0
+ {at(73)} 0 {at(73)+tr} {zero(d2)} {at(80)} {zero(d2)} {at(80)+tr} 0 {at(81)} 0 {at(81)+tr} {zero(d2)} {at(88)} {zero(d2)} {at(88)+tr} 0
+ {at(97)} 0 {at(97)+tr} {zero(d3)} {at(104)} {zero(d3)} {at(104)+tr} 0 {at(105)} 0 {at(105)+tr} {zero(d3)} {at(112)} {zero(d3)} {at(112)+tr} 0
+ {at(121)} 0 {at(121)+tr} {zero(d4)} {at(128)} {zero(d4)} {at(128)+tr} 0 {at(129)} 0 {at(129)+tr} {zero(d4)} {at(136)} {zero(d4)} {at(136)+tr} 0
+ {at(145)} 0 {at(145)+tr} {zero(d5)} {at(152)} {zero(d5)} {at(152)+tr} 0 {at(153)} 0 {at(153)+tr} {zero(d5)} {at(160)} {zero(d5)} {at(160)+tr} 0
+ {at(169)} 0 {at(169)+tr} {zero(d6)} {at(176)} {zero(d6)} {at(176)+tr} 0 {at(177)} 0 {at(177)+tr} {zero(d6)} {at(184)} {zero(d6)} {at(184)+tr} 0
+ {at(193)} 0 {at(193)+tr} {zero(d7)} {at(200)} {zero(d7)} {at(200)+tr} 0 {at(201)} 0 {at(201)+tr} {zero(d7)} {at(208)} {zero(d7)} {at(208)+tr} 0
+ {at(217)} 0 {at(217)+tr} {zero(d8)} {at(224)} {zero(d8)} {at(224)+tr} 0 {at(225)} 0 {at(225)+tr} {zero(d8)} {at(232)} {zero(d8)} {at(232)+tr} 0
+ {at(241)} 0 {at(241)+tr} {zero(d9)} {at(248)} {zero(d9)} {at(248)+tr} 0)

* tap level of each case, moved in clock 0 of phase 2 while every tap switch is open
VAIN0 ain0_src 0 pwl(0 {vcm_level+vin1}
+ {at(48.5)} {vcm_level+vin1} {at(48.5)+10n} {vcm_level+vin2} {at(72.5)} {vcm_level+vin2} {at(72.5)+10n} {vcm_level+vin3}
+ {at(96.5)} {vcm_level+vin3} {at(96.5)+10n} {vcm_level+vin4} {at(120.5)} {vcm_level+vin4} {at(120.5)+10n} {vcm_level+vin5}
+ {at(144.5)} {vcm_level+vin5} {at(144.5)+10n} {vcm_level+vin6} {at(168.5)} {vcm_level+vin6} {at(168.5)+10n} {vcm_level+vin7}
+ {at(192.5)} {vcm_level+vin7} {at(192.5)+10n} {vcm_level+vin8} {at(216.5)} {vcm_level+vin8} {at(216.5)+10n} {vcm_level+vin9})
