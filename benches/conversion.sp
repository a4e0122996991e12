* conversion gain and supply current of the passive mixer

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/passive_mixer.spice

.param power_dbm=-30 windows=2
.param rf_hz=5.25g
.include mixer_conditions.inc

* rf
vrfp sourcep 0 sin(0 {rf_peak} {rf_hz})
vrfn sourcen 0 sin(0 {-rf_peak} {rf_hz})

xmixer rfp rfn lop lon ifp ifn vdd vss passive_mixer

.control
set num_threads=1
tran $&max_step $&stop_time 0 $&max_step
rusage time
write conversion.raw v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xmixer.gp) v(xmixer.gn)
.endc

.end
