* Threshold ladder, VREFP to VREFN in 3:2:3, opened in sleep
.subckt ladder vrefp vrefn thh thl sleep sleep_b avdd avss

* string
* Eight equal units of about 275 kohm keep the current under 0.25 uA even at ff, 85 C, where
* rhigh falls to about two thirds of its typical value.
XR1 vrefp n1 avss rhigh w=0.5u l=85u
XR2 n1 n2 avss rhigh w=0.5u l=85u
XR3 n2 thh avss rhigh w=0.5u l=85u
XR4 thh n4 avss rhigh w=0.5u l=85u
XR5 n4 thl avss rhigh w=0.5u l=85u
XR6 thl n6 avss rhigh w=0.5u l=85u
XR7 n6 n7 avss rhigh w=0.5u l=85u
XR8 n7 bot avss rhigh w=0.5u l=85u

* sleep switch
* Short L: held off with its source at VREFN, it leaks far less at 85 C than a long device.
XM1 bot sleep_b vrefn avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tap decoupling
* 2 pF a tap holds the kick of a strobing pair to about 7 mV, recovered within a few microseconds.
XC1 thh avss cap_cmim w=36.5u l=36.5u
XC2 thl avss cap_cmim w=36.5u l=36.5u

* wire loads
XC3 thh avss cparasitic c=10f
XC4 thl avss cparasitic c=10f
XC5 vrefp avss cparasitic c=5f
XC6 vrefn avss cparasitic c=5f
.ends ladder
