kurvefront lowtone: 5 Hz tone at full swing and at 2 mVpp, two channels side by side

.include ../cells/kf_channel.spice
.include ../cells/kurvefront.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RESTORE
* held low for both channels through a logic driver's resistance
Vrestore restore_drive 0 0
Rrestore restore_drive restore 1k

* FULL-SWING CHANNEL
* 20 mVpp differential takes each output +-0.25 V about 0.6 V
Vfullp sigp_full 0 sin(0.3 5m 5)
Vfulln sign_full 0 sin(0 5m 5 0 0 180)
Relp_full sigp_full inp_full 51k
Celp_full sigp_full inp_full 47n
Reln_full sign_full inn_full 51k
Celn_full sign_full inn_full 47n
Vref_full vref_full 0 0.6
Rref_full vref_full vcm_full 10k

Xfull inp_full inn_full outp_full outn_full vcm_full restore sat_full vdd 0 kurvefront
Csat_full sat_full 0 5f

Cadcp_full outp_full 0 5p
Cadcn_full outn_full 0 5p

* SMALL-SIGNAL CHANNEL
* 2 mVpp differential
Vsmallp sigp_small 0 sin(0.3 0.5m 5)
Vsmalln sign_small 0 sin(0 0.5m 5 0 0 180)
Relp_small sigp_small inp_small 51k
Celp_small sigp_small inp_small 47n
Reln_small sign_small inn_small 51k
Celn_small sign_small inn_small 47n
Vref_small vref_small 0 0.6
Rref_small vref_small vcm_small 10k

Xsmall inp_small inn_small outp_small outn_small vcm_small restore sat_small vdd 0 kurvefront
Csat_small sat_small 0 5f

Cadcp_small outp_small 0 5p
Cadcn_small outn_small 0 5p

.control
set num_threads=1
save inp_full inn_full outp_full outn_full inp_small inn_small outp_small outn_small
* 40 s of settling before the 0.4 s window. Only the last 0.5 s is stored, to keep the record small
tran 1m 40.4 39.9 1m
set wr_singlescale
set wr_vecnames
wrdata lowtone.dat v(inp_full) v(inn_full) v(outp_full) v(outn_full) v(inp_small) v(inn_small) v(outp_small) v(outn_small)
.endc
.end
