* transient noise of the passive mixer: a small tone and the source's thermal noise over one record

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/passive_mixer.spice

* one record of 5 windows of 100 ns after settling; the bench sets windows for each of its records
.param power_dbm=-40 windows=5
.param rf_hz=5.25g
.include mixer_conditions.inc

* trnoise sample time, and the rms of each generator of one 25 ohm source half at 290 K
.param sample=1n
.param source_na={sqrt(4*1.380649e-23*290*25/(2*sample))}
.param w1={6.283185307*lo_hz} w3={18.84955592*lo_hz} w5={31.41592654*lo_hz}

* rf tone with the source noise in series on each side
vrfp sourcep noisep sin(0 {rf_peak} {rf_hz})
vrfn sourcen noisen sin(0 {-rf_peak} {rf_hz})

* each half's noise: dc band plus the bands of the lo and its third and fifth harmonics, each band from an i and a
* q generator, because a white trnoise sampled at the time step breaks every step into four
bnoisep noisep 0 v=v(np0)+1.41421356*(v(np1i)*cos({w1}*time)-v(np1q)*sin({w1}*time)+v(np3i)*cos({w3}*time)-v(np3q)*sin({w3}*time)+v(np5i)*cos({w5}*time)-v(np5q)*sin({w5}*time))
vnp0 np0 0 dc 0 trnoise({source_na} {sample} 0 0)
vnp1i np1i 0 dc 0 trnoise({source_na} {sample} 0 0)
vnp1q np1q 0 dc 0 trnoise({source_na} {sample} 0 0)
vnp3i np3i 0 dc 0 trnoise({source_na} {sample} 0 0)
vnp3q np3q 0 dc 0 trnoise({source_na} {sample} 0 0)
vnp5i np5i 0 dc 0 trnoise({source_na} {sample} 0 0)
vnp5q np5q 0 dc 0 trnoise({source_na} {sample} 0 0)
bnoisen noisen 0 v=v(nn0)+1.41421356*(v(nn1i)*cos({w1}*time)-v(nn1q)*sin({w1}*time)+v(nn3i)*cos({w3}*time)-v(nn3q)*sin({w3}*time)+v(nn5i)*cos({w5}*time)-v(nn5q)*sin({w5}*time))
vnn0 nn0 0 dc 0 trnoise({source_na} {sample} 0 0)
vnn1i nn1i 0 dc 0 trnoise({source_na} {sample} 0 0)
vnn1q nn1q 0 dc 0 trnoise({source_na} {sample} 0 0)
vnn3i nn3i 0 dc 0 trnoise({source_na} {sample} 0 0)
vnn3q nn3q 0 dc 0 trnoise({source_na} {sample} 0 0)
vnn5i nn5i 0 dc 0 trnoise({source_na} {sample} 0 0)
vnn5q nn5q 0 dc 0 trnoise({source_na} {sample} 0 0)

xmixer rfp rfn lop lon ifp ifn vdd vss passive_mixer

.control
set num_threads=1
save v(ifp) v(ifn)
tran $&max_step $&stop_time 0 $&max_step
rusage time
write noise.raw v(ifp) v(ifn)
.endc

.end
