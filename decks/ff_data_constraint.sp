* ubtau flip-flop setup and hold of a data pin: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* clock and data ramps, data levels and edge times (set for each search step)
.param vdd={{vdd}} ramp_clock=100p ramp_data=100p load=1f tmax=5p
.param thin={{input_threshold}} thout={{output_threshold}}
.param p_{{data}}_prep=0 p_{{data}}_mid=0 p_{{data}}_last=0
.param t0=50p h=1n tc=3n tdata1=2n tdata2=4n tstop=6n

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 {t0} 0 {t0+ramp_clock} {vdd} {t0+h} {vdd} {t0+h+ramp_clock} 0 {tc} 0 {tc+ramp_clock} {vdd})
v{{data}} {{data}} 0 pwl(0 {p_{{data}}_prep} {tdata1} {p_{{data}}_prep} {tdata1+ramp_data} {p_{{data}}_mid} {tdata2} {p_{{data}}_mid} {tdata2+ramp_data} {p_{{data}}_last})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* measured clock edge and the outputs after it
.meas tran tin when v({{clock}})={thin*vdd} rise=1 td={tc}
.meas tran t50_{{out}} when v(o_{{out}})={thout*vdd} cross=1 td={tc}
.meas tran end_{{out}} find v(o_{{out}}) at={tstop-5p}

.end
