* Supplies, references and bias of the model's characterisation, included by measure/model_fit.py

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

* taps at mid-scale through 100k
VAIN ain_pin 0 0.6
RAIN ain_pin ain 100k

* bias and thresholds, awake, rate pin high (4 kS/s) until the control section lowers it
VRATE rate 0 {dvdd}
XBIAS vbn vbncas vbp vbpcas rate 0 dvdd avdd 0 bias_gen
XLADDER vrefp vrefn thh thl 0 dvdd avdd 0 ladder
