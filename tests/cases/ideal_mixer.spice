* ideal stand-in for passive_mixer, with switches gated by the sign of the lo and a 1 pF load switched between the supplies

.subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS
.model ideal sw vt=0 vh=0 ron=1m roff=1e12
.model charge sw vt=0 vh=0 ron=5 roff=1e12

* mixer
s1 RFP IFP LOP LON ideal
s2 RFN IFN LOP LON ideal
s3 RFP IFN LON LOP ideal
s4 RFN IFP LON LOP ideal
rbiasp RFP VSS 10k
rbiasn RFN VSS 10k

* switch gates, named as in the block, for the gate swing
egp GP VSS LOP LON 1
egn GN VSS LON LOP 1

* supply load of c v f
s5 VDD TOP LOP LON charge
s6 TOP VSS LON LOP charge
cload TOP VSS 1p
.ends passive_mixer
