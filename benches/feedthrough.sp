* lo feedthrough to the if port of the passive mixer

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/passive_mixer.spice

.param vdd=1.2
.param lo_hz=5.24g

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* rf sources at zero, 50 ohm differential
vrfp sourcep 0 0
vrfn sourcen 0 0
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

* 16 ns to settle, then two windows of 20 lo periods; 4 ps moved no corner by 0.02 dB against 2 ps
.control
set num_threads=1
tran 4p 24n 0 4p
rusage time
write feedthrough.raw v(ifp) v(ifn) v(lop) v(lon) v(xmixer.inp) v(xmixer.inn) v(xmixer.pinp) v(xmixer.pinn) v(xmixer.on) v(xmixer.op) v(xmixer.gp) v(xmixer.gn)
.endc

.end
