* ubtau flip-flop clear and preset to output: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* grid point, side state and thresholds
.param vdd={{vdd}} ramp=100p load=1f settle=1n tmax=5p
.param thin={{input_threshold}} thout={{output_threshold}} lo={{slew_lower}} hi={{slew_upper}}
.param p_{{data}}_prep=0 p_{{data}}_side=0 p_clock_side=0
.param async_off={vdd} async_on=0

* capture the prepared state at t0, move the side pins, assert at ta, release
* at tb; nothing is measured past tb, so the run stops 10 ps after it. A clear
* that has not settled by tb is run again with the edge's window stretched.
.param h={ramp+settle} stretch=1 t0=50p ta={t0+2*h} tb={ta+stretch*h} tstop={tb+10p}
.param tdata={ramp+settle/2}

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+h} {vdd} {t0+h+ramp} {p_clock_side})
v{{data}} {{data}} 0 pwl(0 {p_{{data}}_prep} {t0+tdata} {p_{{data}}_prep} {t0+tdata+ramp} {p_{{data}}_side})
v{{async}} {{async}} 0 pwl(0 {async_off} {ta} {async_off} {ta+ramp} {async_on} {tb} {async_on} {tb+ramp} {async_off})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* every output carries the table's load
* each output: delay from the asserting edge, 20-80 slew (negative on a
* falling edge) and settled level
.meas tran delay_{{out}}_a trig v({{async}}) val={thin*vdd} cross=1 td={ta} targ v(o_{{out}}) val={thout*vdd} cross=1 td={ta}
.meas tran slew_{{out}}_a trig v(o_{{out}}) val={lo*vdd} cross=1 td={ta} targ v(o_{{out}}) val={hi*vdd} cross=1 td={ta}
.meas tran end_{{out}}_a find v(o_{{out}}) at={tb}

* the gate of each output's stage: the time from the input's threshold at
* which it crosses each level of its swing
{{stage_probes}}

* supply charge of the edge and leakage before it
.meas tran q_a integ i(vdd_dut) from={ta} to={tb}
.meas tran leak_a avg i(vdd_dut) from={ta-settle/4} to={ta}

.end
