* noiseless ideal mixer: the rf at the pins times a unit sine of the lo, at the conversion gain of the schematic at tt

.subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS
.param gain=0.562
rbiasp RFP VSS 10k
rbiasn RFN VSS 10k

* the lo port carries a 0.6 V peak differential sine
bifp IFP VSS v={gain}*v(RFP,RFN)*v(LOP,LON)/0.6
bifn IFN VSS v={-gain}*v(RFP,RFN)*v(LOP,LON)/0.6
.ends passive_mixer
