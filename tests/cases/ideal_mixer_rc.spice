* ideal stand-in for passive_mixer with 470 ohm and 100 fF at each rf pin, near the block's own, so that its input
* impedance is known by hand and has a reactance

.subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS
.model ideal sw vt=0 vh=0 ron=1m roff=1e12

* mixer
s1 RFP IFP LOP LON ideal
s2 RFN IFN LOP LON ideal
s3 RFP IFN LON LOP ideal
s4 RFN IFP LON LOP ideal
rbiasp RFP VSS 470
rbiasn RFN VSS 470
crfp RFP VSS 100f
crfn RFN VSS 100f
.ends passive_mixer
