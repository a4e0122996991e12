* two-tone intermodulation of the passive mixer at -20 and -10 dBm per tone

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/passive_mixer.spice

.param power_dbm=-20 windows=1
.param first_hz=5.26g second_hz=5.27g
.include mixer_conditions.inc
* the im3 products settle within 0.003 dB only after 40 ns, where the gain does after 20 ns
.param settle=40n

* two tones of equal available power, in series on each side
vrfp1 sourcep tonep sin(0 {rf_peak} {first_hz})
vrfp2 tonep 0 sin(0 {rf_peak} {second_hz})
vrfn1 sourcen tonen sin(0 {-rf_peak} {first_hz})
vrfn2 tonen 0 sin(0 {-rf_peak} {second_hz})

xmixer rfp rfn lop lon ifp ifn vdd vss passive_mixer

* the post reads each level's power from the source emf, so it needs no copy of these levels
.control
set num_threads=1
tran $&max_step $&stop_time 0 $&max_step
rusage time
write two_tone_low.raw v(ifp) v(ifn) v(sourcep) v(sourcen) i(vdd)
alterparam power_dbm=-10
reset
tran $&max_step $&stop_time 0 $&max_step
rusage time
write two_tone_high.raw v(ifp) v(ifn) v(sourcep) v(sourcen) i(vdd)
.endc

.end
