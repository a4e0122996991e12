lo path bench: candidate lo buffers driving the switch quad gates

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.options reltol=1e-4

* lo drive
.param lo_frequency=5.24g
.param lo_amplitude=0.3

* switch quad
.param switch_w=20u
.param switch_ng=10

* gate coupling and bias
.param gate_cap_w=25u
.param gate_res_l=7u

* input coupling, shared by every candidate but the chain
.param input_cap_w=25u
.param input_res_l=8u
.param divider_top_l=10u
.param divider_bottom_l=40u

* tail and mirror, one mirror finger per tail finger
.param tail_l=0.25u
.param load_w=2u

* a: one cml stage
.param cml_pair_w=20u
.param cml_pair_ng=10
.param cml_load_l=2.8u
.param cml_tail_w=80u
.param cml_tail_ng=10
.param cml_reference_l=5u

* b: cml stage and an ac-coupled self-biased inverter per side
.param drive_pair_w=10u
.param drive_pair_ng=5
.param drive_load_l=7u
.param drive_tail_w=40u
.param drive_tail_ng=10
.param drive_reference_l=8u
.param drive_n_w=12u
.param drive_n_ng=6
.param drive_p_w=24u
.param drive_p_ng=12
.param drive_cap_w=10u
.param drive_feedback_l=40u

* c: common-source pair with resistor loads and no tail
.param source_w=40u
.param source_ng=20
.param source_load_l=2.4u
.param source_reference_l=30u

* d: split-gate inverter
.param split_n_w=30u
.param split_n_ng=15
.param split_p_w=90u
.param split_p_ng=45
.param split_reference_l=50u
.param split_feedback_l=8u

* e: inverter chain of review r1
.param chain_n_w=1u
.param chain_p_w=2u

.subckt switch_quad gp gn vss
xm1 ifp gp rfp vss sg13_lv_nmos w={switch_w} l=0.13u ng={switch_ng}
xm2 ifn gp rfn vss sg13_lv_nmos w={switch_w} l=0.13u ng={switch_ng}
xm3 ifn gn rfp vss sg13_lv_nmos w={switch_w} l=0.13u ng={switch_ng}
xm4 ifp gn rfn vss sg13_lv_nmos w={switch_w} l=0.13u ng={switch_ng}
xrcm1 rfp vss vss rppd w=0.5u l=38u
xrcm2 rfn vss vss rppd w=0.5u l=38u
xrcm3 ifp vss vss rppd w=0.5u l=38u
xrcm4 ifn vss vss rppd w=0.5u l=38u
* rf source at zero and if load, the ideal parts of every mixer bench
cblockp rfp sourcep 10p
cblockn rfn sourcen 10p
rsourcep sourcep vss 25
rsourcen sourcen vss 25
rload ifp ifn 1k
.ends

.subckt gate_bias vg vdd vss
xmreplica vg vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrreplica vdd vg vss rppd w=0.5u l=40u
xcdecouple vg vss cap_cmim w=20u l=20u
.ends

.subckt gate_coupling op on gp gn vg vss
xcgp gp op cap_cmim w={gate_cap_w} l={gate_cap_w}
xcgn gn on cap_cmim w={gate_cap_w} l={gate_cap_w}
xrgp vg gp vss rppd w=0.5u l={gate_res_l}
xrgn vg gn vss rppd w=0.5u l={gate_res_l}
.ends

.subckt input_coupling lop lon inp inn bias vss
xcinp inp lop cap_cmim w={input_cap_w} l={input_cap_w}
xcinn inn lon cap_cmim w={input_cap_w} l={input_cap_w}
xrinp bias inp vss rppd w=0.5u l={input_res_l}
xrinn bias inn vss rppd w=0.5u l={input_res_l}
.ends

.subckt divider bias vdd vss
xrtop vdd bias vss rppd w=0.5u l={divider_top_l}
xrbottom bias vss vss rppd w=0.5u l={divider_bottom_l}
.ends

.subckt mirror_reference bias vdd vss reference_l=30u
xrreference vdd bias vss rppd w=1u l={reference_l}
xmreference bias bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends

* the device gated by inp drives on, so op follows inp
.subckt cml_stage inp inn op on vdd vss pair_w=10u pair_ng=5 load_l=3u tail_w=40u tail_ng=10 reference_l=8u
xmpp on inp tail vss sg13_lv_nmos w={pair_w} l=0.13u ng={pair_ng}
xmpn op inn tail vss sg13_lv_nmos w={pair_w} l=0.13u ng={pair_ng}
xrlp vdd op vss rppd w={load_w} l={load_l}
xrln vdd on vss rppd w={load_w} l={load_l}
xmtail tail bias vss vss sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
xmmirror bias bias vss vss sg13_lv_nmos w={tail_w/tail_ng} l={tail_l} ng=1
xrreference vdd bias vss rppd w=1u l={reference_l}
.ends

.subckt inverter in out vdd vss n_w=1u n_ng=1 p_w=2u p_ng=1
xmn out in vss vss sg13_lv_nmos w={n_w} l=0.13u ng={n_ng}
xmp out in vdd vdd sg13_lv_pmos w={p_w} l=0.13u ng={p_ng}
.ends

.subckt biased_inverter in out vdd vss n_w=1u n_ng=1 p_w=2u p_ng=1 cap_w=10u feedback_l=40u
xcin gate in cap_cmim w={cap_w} l={cap_w}
xrfeedback out gate vss rppd w=0.5u l={feedback_l}
xinverter gate out vdd vss inverter n_w={n_w} n_ng={n_ng} p_w={p_w} p_ng={p_ng}
.ends

.subckt cml lop lon gp gn vdd vss
xdivider bias vdd vss divider
xinput lop lon inp inn bias vss input_coupling
xstage inp inn op on vdd vss cml_stage pair_w={cml_pair_w} pair_ng={cml_pair_ng} load_l={cml_load_l}
+ tail_w={cml_tail_w} tail_ng={cml_tail_ng} reference_l={cml_reference_l}
xcoupling op on gp gn vg vss gate_coupling
xbias vg vdd vss gate_bias
.ends

.subckt cml_inverter lop lon gp gn vdd vss
xdivider bias vdd vss divider
xinput lop lon inp inn bias vss input_coupling
xstage inp inn mp mn vdd vss cml_stage pair_w={drive_pair_w} pair_ng={drive_pair_ng} load_l={drive_load_l}
+ tail_w={drive_tail_w} tail_ng={drive_tail_ng} reference_l={drive_reference_l}
xdrivep mn op vdd vss biased_inverter n_w={drive_n_w} n_ng={drive_n_ng} p_w={drive_p_w} p_ng={drive_p_ng}
+ cap_w={drive_cap_w} feedback_l={drive_feedback_l}
xdriven mp on vdd vss biased_inverter n_w={drive_n_w} n_ng={drive_n_ng} p_w={drive_p_w} p_ng={drive_p_ng}
+ cap_w={drive_cap_w} feedback_l={drive_feedback_l}
xcoupling op on gp gn vg vss gate_coupling
xbias vg vdd vss gate_bias
.ends

.subckt common_source lop lon gp gn vdd vss
xreference bias vdd vss mirror_reference reference_l={source_reference_l}
xinput lop lon inp inn bias vss input_coupling
xmp on inp vss vss sg13_lv_nmos w={source_w} l=0.13u ng={source_ng}
xmn op inn vss vss sg13_lv_nmos w={source_w} l=0.13u ng={source_ng}
xrlp vdd op vss rppd w={load_w} l={source_load_l}
xrln vdd on vss rppd w={load_w} l={source_load_l}
xcoupling op on gp gn vg vss gate_coupling
xbias vg vdd vss gate_bias
.ends

* nmos gates sit on a mirror bias and pmos gates on their own output through a
* resistor, so each device is biased on its own threshold and the two
* thresholds never have to fit under vdd together
.subckt split_inverter lop lon gp gn vdd vss
xreference bias vdd vss mirror_reference reference_l={split_reference_l}
xinput lop lon inp inn bias vss input_coupling
xcpinp pinp lop cap_cmim w={input_cap_w} l={input_cap_w}
xcpinn pinn lon cap_cmim w={input_cap_w} l={input_cap_w}
xrpinp on pinp vss rppd w=0.5u l={split_feedback_l}
xrpinn op pinn vss rppd w=0.5u l={split_feedback_l}
xmnp on inp vss vss sg13_lv_nmos w={split_n_w} l=0.13u ng={split_n_ng}
xmnn op inn vss vss sg13_lv_nmos w={split_n_w} l=0.13u ng={split_n_ng}
xmpp on pinp vdd vdd sg13_lv_pmos w={split_p_w} l=0.13u ng={split_p_ng}
xmpn op pinn vdd vdd sg13_lv_pmos w={split_p_w} l=0.13u ng={split_p_ng}
xcoupling op on gp gn vg vss gate_coupling
xbias vg vdd vss gate_bias
.ends

.subckt chain_side in out vdd vss
xstage1 in a1 vdd vss biased_inverter n_w={chain_n_w} p_w={chain_p_w} cap_w=10u feedback_l=40u
xstage2 a1 a2 vdd vss inverter n_w={2*chain_n_w} n_ng=2 p_w={2*chain_p_w} p_ng=2
xstage3 a2 a3 vdd vss inverter n_w={4*chain_n_w} n_ng=4 p_w={4*chain_p_w} p_ng=4
xstage4 a3 a4 vdd vss inverter n_w={8*chain_n_w} n_ng=8 p_w={8*chain_p_w} p_ng=8
xstage5 a4 out vdd vss inverter n_w={16*chain_n_w} n_ng=16 p_w={16*chain_p_w} p_ng=16
.ends

.subckt inverter_chain lop lon gp gn vdd vss
xsidep lon op vdd vss chain_side
xsiden lop on vdd vss chain_side
xcoupling op on gp gn vg vss gate_coupling
xbias vg vdd vss gate_bias
.ends

* each candidate has its own lo source, supply and switch quad
vlop_cml lop_cml 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 0)
vlon_cml lon_cml 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 180)
vdd_cml vdd_cml 0 {vdd}
xcml lop_cml lon_cml gp_cml gn_cml vdd_cml 0 cml
xquad_cml gp_cml gn_cml 0 switch_quad

vlop_cml_inverter lop_cml_inverter 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 0)
vlon_cml_inverter lon_cml_inverter 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 180)
vdd_cml_inverter vdd_cml_inverter 0 {vdd}
xcml_inverter lop_cml_inverter lon_cml_inverter gp_cml_inverter gn_cml_inverter vdd_cml_inverter 0 cml_inverter
xquad_cml_inverter gp_cml_inverter gn_cml_inverter 0 switch_quad

vlop_common_source lop_common_source 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 0)
vlon_common_source lon_common_source 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 180)
vdd_common_source vdd_common_source 0 {vdd}
xcommon_source lop_common_source lon_common_source gp_common_source gn_common_source vdd_common_source 0 common_source
xquad_common_source gp_common_source gn_common_source 0 switch_quad

vlop_split_inverter lop_split_inverter 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 0)
vlon_split_inverter lon_split_inverter 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 180)
vdd_split_inverter vdd_split_inverter 0 {vdd}
xsplit_inverter lop_split_inverter lon_split_inverter gp_split_inverter gn_split_inverter vdd_split_inverter 0 split_inverter
xquad_split_inverter gp_split_inverter gn_split_inverter 0 switch_quad

vlop_inverter_chain lop_inverter_chain 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 0)
vlon_inverter_chain lon_inverter_chain 0 sin({vdd/2} {lo_amplitude} {lo_frequency} 0 0 180)
vdd_inverter_chain vdd_inverter_chain 0 {vdd}
xinverter_chain lop_inverter_chain lon_inverter_chain gp_inverter_chain gn_inverter_chain vdd_inverter_chain 0 inverter_chain
xquad_inverter_chain gp_inverter_chain gn_inverter_chain 0 switch_quad

* the last 64 lo periods are read as two windows of 32
.tran 1p 30n 0 2p

.control
set num_threads=1
save v(gp_cml) v(gn_cml) i(vdd_cml) i(vlop_cml)
+ v(gp_cml_inverter) v(gn_cml_inverter) i(vdd_cml_inverter) i(vlop_cml_inverter)
+ v(gp_common_source) v(gn_common_source) i(vdd_common_source) i(vlop_common_source)
+ v(gp_split_inverter) v(gn_split_inverter) i(vdd_split_inverter) i(vlop_split_inverter)
+ v(gp_inverter_chain) v(gn_inverter_chain) i(vdd_inverter_chain) i(vlop_inverter_chain)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lo_path.txt v(gp_cml) v(gn_cml) i(vdd_cml) i(vlop_cml)
+ v(gp_cml_inverter) v(gn_cml_inverter) i(vdd_cml_inverter) i(vlop_cml_inverter)
+ v(gp_common_source) v(gn_common_source) i(vdd_common_source) i(vlop_common_source)
+ v(gp_split_inverter) v(gn_split_inverter) i(vdd_split_inverter) i(vlop_split_inverter)
+ v(gp_inverter_chain) v(gn_inverter_chain) i(vdd_inverter_chain) i(vlop_inverter_chain)
meas tran swing_cml pp v(gp_cml) from=23.893n to=30n
meas tran current_cml avg i(vdd_cml) from=23.893n to=30n
meas tran swing_cml_inverter pp v(gp_cml_inverter) from=23.893n to=30n
meas tran current_cml_inverter avg i(vdd_cml_inverter) from=23.893n to=30n
meas tran swing_common_source pp v(gp_common_source) from=23.893n to=30n
meas tran current_common_source avg i(vdd_common_source) from=23.893n to=30n
meas tran swing_split_inverter pp v(gp_split_inverter) from=23.893n to=30n
meas tran current_split_inverter avg i(vdd_split_inverter) from=23.893n to=30n
meas tran swing_inverter_chain pp v(gp_inverter_chain) from=23.893n to=30n
meas tran current_inverter_chain avg i(vdd_inverter_chain) from=23.893n to=30n
.endc

.end
