* ubtau flip-flop clear or preset pulse width: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* capture the opposite state at t0, leave the clock and data in one side
* state, then assert; the data moves while the clock is high. A pulse
* narrower than its ramp is a runt that peaks at the fraction `peak` of the
* swing.
.param vdd={{vdd}} ramp=100p load=1f tmax=5p
.param thin={{input_threshold}} thout={{output_threshold}}
.param p_{{data}}_prep=0 p_{{data}}_side=0
.param p_clock_side=0 async_off={vdd} async_on=0
.param t0=50p tp=1n tup=100p tflat=1n peak=1 tstop=4n

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+2*ramp+200p} {vdd} {t0+3*ramp+200p} {p_clock_side})
v{{data}} {{data}} 0 pwl(0 {p_{{data}}_prep} {t0+ramp} {p_{{data}}_prep} {t0+2*ramp+200p} {p_{{data}}_side})
v{{async}} {{async}} 0 pwl(0 {async_off} {tp} {async_off} {tp+tup} {async_off+(async_on-async_off)*peak} {tp+tup+tflat} {async_off+(async_on-async_off)*peak} {tp+2*tup+tflat} {async_off})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* asserting edge and the outputs after it
.meas tran tin when v({{async}})={thin*vdd} cross=1 td={tp}
.meas tran t50_{{out}} when v(o_{{out}})={thout*vdd} cross=1 td={tp}
.meas tran end_{{out}} find v(o_{{out}}) at={tstop-5p}

.end
