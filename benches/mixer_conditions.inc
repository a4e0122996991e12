* the bench sets power_dbm (available power per tone) and windows, drives sourcep and sourcen
* with antiphase sines of rf_peak, and instantiates the mixer

.param vdd=1.2
.param lo_hz=5.24g
* no spaces in the expressions that use power_dbm and windows: signoff looks for a swept
* parameter only up to the first space after an equals sign
.param rf_peak={sqrt(0.4*pow(10,power_dbm/10))/2}

* 20 ns to settle, then whole windows of the 100 ns common period
.param max_step=4p settle=20n window=100n
.csparam max_step={max_step}
.csparam stop_time={settle+windows*window}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* source impedance and dc blocks
rsourcep sourcep blockp 25
rsourcen sourcen blockn 25
cblockp blockp rfp 10p
cblockn blockn rfn 10p

* lo
vlop lop 0 sin({vdd/2} 0.3 {lo_hz})
vlon lon 0 sin({vdd/2} -0.3 {lo_hz})

* if load
rload ifp ifn 1k

.options reltol=1e-4
