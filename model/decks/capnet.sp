kurvefront model: capacitances of the channel's capacitor network

{{header}}
{{netlist}}
.include {{cells}}/kf_channel.spice

* Every node is held by a source at the idle level, so each current is one capacitance
Vinp inp 0 0.6 ac 0
Vinn inn 0 0.6 ac 0
Vsump sump 0 0.6 ac 0
Vsumn sumn 0 0.6 ac 0
Voutp outp 0 0.6 ac 0
Voutn outn 0 0.6 ac 0
Xcapnet inp inn sump sumn outp outn 0 kf_capnet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CIN
alter Vinp acmag=1
alter Vinn acmag=1
ac lin 1 200 200
let cinp = imag(i(Vsump)) / (2 * pi * 200)
let cinn = imag(i(Vsumn)) / (2 * pi * 200)

* CF
alter Vinp acmag=0
alter Vinn acmag=0
alter Voutp acmag=1
alter Voutn acmag=1
ac lin 1 200 200
let cfp = imag(i(Vsumn)) / (2 * pi * 200)
let cfn = imag(i(Vsump)) / (2 * pi * 200)

* SUMMING NODES
alter Voutp acmag=0
alter Voutn acmag=0
alter Vsump acmag=1
alter Vsumn acmag=1
ac lin 1 200 200
let csump = -imag(i(Vsump)) / (2 * pi * 200)
let csumn = -imag(i(Vsumn)) / (2 * pi * 200)

echo "cinp = $&ac1.cinp"
echo "cinn = $&ac1.cinn"
echo "cfp = $&ac2.cfp"
echo "cfn = $&ac2.cfn"
echo "csump = $&csump"
echo "csumn = $&csumn"
.endc
.end
