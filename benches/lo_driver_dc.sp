* dc current of the lo driver's nmos against its mirror reference, lo inputs at vdd/2

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/passive_mixer.spice

.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
vlop lop 0 {vdd/2}
vlon lon 0 {vdd/2}
xmixer rfp rfn lop lon ifp ifn vdd vss passive_mixer

.control
set num_threads=1
op
let driver = @n.xmixer.xmnp.nsg13_lv_nmos[ids]
let reference = @n.xmixer.xmref.nsg13_lv_nmos[ids]
print driver reference driver/reference
.endc

.end
