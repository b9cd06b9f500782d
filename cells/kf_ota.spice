* kf_ota: the amplifier of kf_core without its pseudo-resistors

.subckt kf_ota sump sumn oap oan sensep sensen vcm vbp vbn vdd vss

Xstage1 sump sumn d1p d1n cmfb vbp vbn vdd vss kf_stage1
Xstage2 d1p d1n oap oan vbp vdd vss kf_stage2
Xcmfb sensep sensen vcm cmfb vbp vdd vss kf_cmfb

* WIRE ESTIMATES
* Estimated routing capacitance until the core is drawn, from net length in a
* 200 um x 200 um core at about 0.1 fF/um
Cwsump sump vss 15f
Cwsumn sumn vss 15f
Cwd1p d1p vss 10f
Cwd1n d1n vss 10f
Cwoap oap vss 20f
Cwoan oan vss 20f
Cwcmfb cmfb vss 15f
Cwvbp vbp vss 20f
Cwvbn vbn vss 10f

.ends kf_ota
