* conversion gain and supply current of the passive mixer

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/passive_mixer.spice

.param vdd=1.2
.param power_dbm=-30
.param rf_hz=5.25g lo_hz=5.24g
.param rf_peak={sqrt(0.4*pow(10, power_dbm/10))/2}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* rf source, 50 ohm differential
vrfp sourcep 0 sin(0 {rf_peak} {rf_hz})
vrfn sourcen 0 sin(0 {-rf_peak} {rf_hz})
rsourcep sourcep blockp 25
rsourcen sourcen blockn 25
cblockp blockp rfp 10p
cblockn blockn rfn 10p

* lo
vlop lop 0 sin({vdd/2} 0.3 {lo_hz})
vlon lon 0 sin({vdd/2} -0.3 {lo_hz})

xmixer rfp rfn lop lon ifp ifn vdd vss passive_mixer
rload ifp ifn 1k

.options reltol=1e-4

* 20 ns to settle, then two windows of the 100 ns common period
.control
set num_threads=1
tran 2p 220n 0 2p
rusage time
write conversion.raw v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xmixer.gp) v(xmixer.gn)
.endc

.end
