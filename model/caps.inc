* Capacitors of the model's characterisation, after bench.inc

* C1, C2 and the whole summing node of a spare core: OTA awake with its summing nodes and outputs held at
* VCM, each plate group driven in turn. The OTA input capacitance is then that of the biased pair.
VR_SUMP r_sump 0 0.6 ac 0
VR_SUMN r_sumn 0 0.6
VR_B1 r_b1 0 0.6 ac 0
VR_B2 r_b2 0 0.6 ac 0
VR_OUT r_out 0 0.6
XR r_sump r_sumn r_out r_out r_out r_out r_b1 r_b1 r_b2 r_b2 vcm vbn vbncas vbp vbpcas
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd 0 avdd 0 mdac_core
LR_CF xr.vcmfb vbn {ldc}

* C3 and C4 of a spare S2D: top plates through the closed top-plate switches to held nodes, the C3p plate
* driven through the vcm pin, then C4p driven on its own
VT_SUMP t_sump 0 0.6 ac 0
VT_SUMN t_sumn 0 0.6
VT_VCM t_vcm 0 0.6 ac 0
VT_C4 xt.c4p 0 0.6 ac 0
VT_C4N xt.c4n 0 0.6
VT_C3N xt.c3n 0 0.6
VT_OUT t_out 0 0.6
XT ain ain ain ain t_vcm t_sump t_sumn t_out t_out 0 dvdd 0 dvdd 0 dvdd 0 dvdd
+ dvdd 0 0 dvdd 0 dvdd 0 dvdd avdd 0 s2d
