* Feedback states, noise and capacitors of the model's characterisation, after bench.inc

* Switch controls sit at the rails of each state: "dvdd 0" closes a switch, "0 dvdd" opens it. Nodes that
* the switched CMFB or an open switch would hold only by charge get a DC-only path (ldc), and the settled
* CMFB charge is stood in for by out_cm - vcmfb = vcm - vbn, as in the loop benches.

* Amplify: MDAC1 with d = +1, CMFB holding, loaded by MDAC2 sampling it
XA a_sump a_sumn a_outp a_outn a_outp a_outn a_b1p a_b1n a_b2p a_b2n vcm vbn vbncas vbp vbpcas
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
XA_SW a_sump a_sumn a_outp a_outn a_b1p a_b1n a_b2p a_b2n u_outp u_outn vrefp vrefn vcm
+ 0 dvdd dvdd 0 dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
XA_S2D ain ain ain ain vcm a_sump a_sumn a_outp a_outn dvdd 0 0 dvdd 0 dvdd 0 dvdd
+ 0 dvdd dvdd 0 0 dvdd 0 dvdd avdd 0 s2d
XA_CH a_outp a_outn thh thl vcm 0 avdd 0 0 a_qh avdd 0 comparator_sa
XA_CL a_outp a_outn thl thh vcm 0 avdd 0 0 a_ql avdd 0 comparator_sa
XA_WP a_outp 0 cparasitic c=10f
XA_WN a_outn 0 cparasitic c=10f
LA_P a_outp a_cm {ldc}
LA_N a_outn a_cm {ldc}
EA_CM a_cm a_shift vcm vbn 1
LA_CF a_shift xa.vcmfb {ldc}
LA_S1 a_sump a_outn {ldc}
LA_S2 a_sumn a_outp {ldc}
IA_P 0 a_sump dc 0 ac 0
IA_N 0 a_sumn dc 0 ac 0 180

* Unity-feedback sampling: MDAC2 samples the amplify outputs, CMFB sharing
XU u_sump u_sumn u_outp u_outn u_outp u_outn u_b1p u_b1n u_b2p u_b2n vcm vbn vbncas vbp vbpcas
+ 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
XU_SW u_sump u_sumn u_outp u_outn u_b1p u_b1n u_b2p u_b2n a_outp a_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
XU_CH u_outp u_outn thh thl vcm 0 avdd 0 0 u_qh avdd 0 comparator_sa
XU_CL u_outp u_outn thl thh vcm 0 avdd 0 0 u_ql avdd 0 comparator_sa
XU_WP u_outp 0 cparasitic c=10f
XU_WN u_outn 0 cparasitic c=10f
LU_P u_outp u_cm {ldc}
LU_N u_outn u_cm {ldc}
EU_CM u_cm u_shift vcm vbn 1
LU_CF u_shift xu.vcmfb {ldc}
IU_P 0 u_sump dc 0 ac 0
IU_N 0 u_sumn dc 0 ac 0 180

* The same sampling state on a quiet input, for its own noise
XQ q_sump q_sumn q_outp q_outn q_outp q_outn q_b1p q_b1n q_b2p q_b2n vcm vbn vbncas vbp vbpcas
+ 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
XQ_SW q_sump q_sumn q_outp q_outn q_b1p q_b1n q_b2p q_b2n vcm vcm vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
XQ_CH q_outp q_outn thh thl vcm 0 avdd 0 0 q_qh avdd 0 comparator_sa
XQ_CL q_outp q_outn thl thh vcm 0 avdd 0 0 q_ql avdd 0 comparator_sa
XQ_WP q_outp 0 cparasitic c=10f
XQ_WN q_outn 0 cparasitic c=10f
LQ_P q_outp q_cm {ldc}
LQ_N q_outn q_cm {ldc}
EQ_CM q_cm q_shift vcm vbn 1
LQ_CF q_shift xq.vcmfb {ldc}
IQ_P 0 q_sump dc 0 ac 0
* charge held on C1 of each side: top plate against bottom plate
EQ_HP q_held_p 0 q_sump q_b1p 1
EQ_HN q_held_n 0 q_sumn q_b1n 1

* S2D transfer: OTA1 with the S2D top plates on its inputs and C4 across it, MDAC1 bottom plates floating
XS s_sump s_sumn s_outp s_outn s_outp s_outn s_b1p s_b1n s_b2p s_b2n vcm vbn vbncas vbp vbpcas
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
XS_SW s_sump s_sumn s_outp s_outn s_b1p s_b1n s_b2p s_b2n l_outp l_outn vrefp vrefn vcm
+ 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
XS_S2D ain ain ain ain vcm s_sump s_sumn s_outp s_outn 0 dvdd 0 dvdd 0 dvdd 0 dvdd
+ dvdd 0 0 dvdd dvdd 0 0 dvdd avdd 0 s2d
XS_CH s_outp s_outn thh thl vcm 0 avdd 0 0 s_qh avdd 0 comparator_sa
XS_CL s_outp s_outn thl thh vcm 0 avdd 0 0 s_ql avdd 0 comparator_sa
XS_WP s_outp 0 cparasitic c=10f
XS_WN s_outn 0 cparasitic c=10f
LS_P s_outp s_cm {ldc}
LS_N s_outn s_cm {ldc}
ES_CM s_cm s_shift vcm vbn 1
LS_CF s_shift xs.vcmfb {ldc}
LS_S1 s_sump s_outn {ldc}
LS_S2 s_sumn s_outp {ldc}
LS_B1 s_b1p vcm {ldc}
LS_B2 s_b2p vcm {ldc}
LS_B3 s_b1n vcm {ldc}
LS_B4 s_b2n vcm {ldc}
IS_P 0 s_sump dc 0 ac 0
IS_N 0 s_sumn dc 0 ac 0 180

* MDAC2 samples the S2D transfer output
XL l_sump l_sumn l_outp l_outn l_outp l_outn l_b1p l_b1n l_b2p l_b2n vcm vbn vbncas vbp vbpcas
+ 0 dvdd dvdd 0 0 dvdd dvdd 0 0 avdd 0 mdac_core
XL_SW l_sump l_sumn l_outp l_outn l_b1p l_b1n l_b2p l_b2n s_outp s_outn vrefp vrefn vcm
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac_switches
XL_CH l_outp l_outn thh thl vcm 0 avdd 0 0 l_qh avdd 0 comparator_sa
XL_CL l_outp l_outn thl thh vcm 0 avdd 0 0 l_ql avdd 0 comparator_sa
XL_WP l_outp 0 cparasitic c=10f
XL_WN l_outn 0 cparasitic c=10f
LL_P l_outp l_cm {ldc}
LL_N l_outn l_cm {ldc}
EL_CM l_cm l_shift vcm vbn 1
LL_CF l_shift xl.vcmfb {ldc}
