kurvefront record: electrode offset step on the Verilog-A channel

.control
pre_osdi {{osdi}}
.endc

{{conditions}}
{{model}}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref 0 0.6
Rref vref vcm 10k

* ELECTRODES
* the offset of inp steps by {{offset}} V with a 10 us edge at 1 ms
Vsigp sigp 0 PWL(0 0 1m 0 1.01m {{offset}})
Vsign sign 0 0
Relp sigp inp 51k
Celp sigp inp 47n
Reln sign inn 51k
Celn sign inn 47n

Nchannel inp inn outp outn vcm vdd 0 kurvefront_fit

* ADC SAMPLING CAPACITORS
Cadcp outp 0 5p
Cadcn outn 0 5p

.control
set num_threads=1
* Gear, because the trapezoidal rule rings on the OTA's fast poles once the steps grow long
option method=gear
set wr_singlescale
set wr_vecnames
save outp outn
tran 1u {{stop}} 0 {{max_step}}
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
wrdata step.txt vod voc
.endc
.end
