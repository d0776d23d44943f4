* ubtau flip-flop recovery and removal of a clear or preset pin: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* clock and release ramps, release time (set for each search step)
.param vdd={{vdd}} ramp_clock=100p ramp_async=100p load=1f tmax=5p
.param thin={{input_threshold}} thout={{output_threshold}}
.param p_{{data}}=0 async_off={vdd} async_on=0
.param tc=2n trelease=1n tstop=4n

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 {tc} 0 {tc+ramp_clock} {vdd})
v{{data}} {{data}} 0 {p_{{data}}}
v{{async}} {{async}} 0 pwl(0 {async_on} {trelease} {async_on} {trelease+ramp_async} {async_off})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* measured clock edge, the outputs after it and their excursion
.meas tran tin when v({{clock}})={thin*vdd} rise=1 td={tc}
.meas tran t50_{{out}} when v(o_{{out}})={thout*vdd} cross=1 td={tc}
.meas tran end_{{out}} find v(o_{{out}}) at={tstop-5p}
.meas tran peak_{{out}} max v(o_{{out}}) from={tc} to={tstop}
.meas tran dip_{{out}} min v(o_{{out}}) from={tc} to={tstop}

.end
