* ubtau check of a clear or preset pulse of the library's min_pulse_width: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* the clock captures the state the pin undoes, the data then move to their
* side level while the clock is high, the clock goes to its side level, and
* the pin pulses for `width` between its 50% points on edges of the table's
* slew (a runt peaking at `peak` of the swing when the width is below its
* ramp). Clock and data edges take 100 ps.
.param vdd={{vdd}} load=1f tmax=2p
.param p_{{data}}_prep=0 p_{{data}}_side=0
.param p_clock_side=0 async_off={vdd} async_on=0
.param tp=1.5n tup=100p tflat=1n peak=1 tstop=4n

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 100p 0 200p {vdd} 900p {vdd} 1n {p_clock_side})
v{{data}} {{data}} 0 pwl(0 {p_{{data}}_prep} 500p {p_{{data}}_prep} 600p {p_{{data}}_side})
v{{async}} {{async}} 0 pwl(0 {async_off} {tp} {async_off} {tp+tup} {async_off+(async_on-async_off)*peak} {tp+tup+tflat} {async_off+(async_on-async_off)*peak} {tp+2*tup+tflat} {async_off})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* each output before the pulse and once it has long ended
.meas tran before_{{out}} find v(o_{{out}}) at={tp}
.meas tran end_{{out}} find v(o_{{out}}) at={tstop-5p}

.end
