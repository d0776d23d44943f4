* ubtau flip-flop clock pulse width: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* the clear starts the flop, a first rising edge at tprep captures the value
* opposite the one searched, the clock goes back to its rest level c0 at
* tback and the data move to the searched value at tdata; then the clock
* pulses towards c1. A pulse narrower than its ramp is a runt that peaks at
* the fraction `peak` of the swing, so the width between the 50% points is
* always the one searched.
.param vdd={{vdd}} ramp=100p load=1f tmax=5p
.param thin={{input_threshold}} thout={{output_threshold}}
.param c0=0 c1={vdd} p_{{data}}_prep=0 p_{{data}}=0 async_off={vdd} async_on=0
.param trelease=50p tprep=1n tback=2n tdata=2.5n
.param tp=4n tup=100p tflat=1n peak=1 tstop=7n

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 {tprep} 0 {tprep+ramp} {vdd} {tback} {vdd} {tback+ramp} {c0} {tp} {c0} {tp+tup} {c0+(c1-c0)*peak} {tp+tup+tflat} {c0+(c1-c0)*peak} {tp+2*tup+tflat} {c0})
v{{data}} {{data}} 0 pwl(0 {p_{{data}}_prep} {tdata} {p_{{data}}_prep} {tdata+ramp} {p_{{data}}})
v{{async}} {{async}} 0 pwl(0 {async_on} {trelease} {async_on} {trelease+ramp} {async_off})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* the outputs before the pulse, then the capturing (rising) clock edge and
* the outputs after it
.meas tran before_{{out}} find v(o_{{out}}) at={tp}
.meas tran tin when v({{clock}})={thin*vdd} rise=1 td={tp}
.meas tran t50_{{out}} when v(o_{{out}})={thout*vdd} cross=1 td={tp}
.meas tran end_{{out}} find v(o_{{out}}) at={tstop-5p}

.end
