* kf_ota: the amplifier of kf_core without its pseudo-resistors

.subckt kf_ota sump sumn oap oan sensep sensen vcm vbp vbn vdd vss

Xstage1 sump sumn d1p d1n cmfb vbp vbn vdd vss kf_stage1
Xstage2 d1p d1n oap oan vbp vdd vss kf_stage2
Xcmfb sensep sensen vcm cmfb vbp vdd vss kf_cmfb

.ends kf_ota
