kurvefront bias reference operating point
.include ../cells/kf_bias.spice

* SUPPLY AND LOADS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn kf_bias
Vcopy copy 0 0
XPU copy vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vload vdd load 0
XNU load vbn 0 0 sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WEAK-INVERSION REPLICA
* XN1's geometry at 10 nA, a hundredth of its current, where I/(gm*UT) has
* settled to the slope factor n of the model
Iweak vdd weak 10n
XNW weak weak 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2

* TEMPERATURE
Btemp temp 0 V=temper

.control
set num_threads=1
op

let i_ref = abs(@m.xbias.xp2.msky130_fd_pr__pfet_01v8[id])
let i_r = @r.xbias.xr.rbody[i]
if i_ref < 0.2u | i_ref > 5u | i_r < 0.2u
  echo bias: no valid operating point of the reference
  quit 1
end

let ut = 1.380649e-23*(v(temp)+273.15)/1.602176634e-19
let r_ohm = v(xbias.vr)/i_r
let ir_ratio = i_ref*r_ohm/(ut*ln(8))

let i_n1 = @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let i_n2 = @m.xbias.xn2a.msky130_fd_pr__nfet_01v8[id]
let r_n1 = i_n1/(@m.xbias.xn1.msky130_fd_pr__nfet_01v8[gm]*ut)
let r_n2 = i_n2/(@m.xbias.xn2a.msky130_fd_pr__nfet_01v8[gm]*ut)
let n_weak = @m.xnw.msky130_fd_pr__nfet_01v8[id]/(@m.xnw.msky130_fd_pr__nfet_01v8[gm]*ut)

* Inversion coefficient from the EKV relation I/(gm*UT) = n*(1 + sqrt(1 + 4*IC))/2,
* with n from the replica
let ic_n1 = ((2*r_n1/n_weak - 1)^2 - 1)/4
let ic_n2 = ((2*r_n2/n_weak - 1)^2 - 1)/4
let ic_max = ic_n1
if ic_n2 > ic_n1
  let ic_max = ic_n2
end

let i_ref_ua = i_ref*1e6
let i_copy_ua = i(vcopy)*1e6
let i_vbn_ua = i(vload)*1e6
let r_kohm = r_ohm*1e-3
let ut_mv = ut*1e3

* FIGURES
echo i_ref_ua = $&i_ref_ua
echo i_copy_ua = $&i_copy_ua
echo i_vbn_ua = $&i_vbn_ua
echo r_kohm = $&r_kohm
echo ut_mv = $&ut_mv
echo ir_ratio = $&ir_ratio
echo n_device = $&r_n1
echo n_device_xn2 = $&r_n2
echo n_weak = $&n_weak
echo ic_xn1 = $&ic_n1
echo ic_xn2 = $&ic_n2
echo ic_max = $&ic_max
.endc

.end
