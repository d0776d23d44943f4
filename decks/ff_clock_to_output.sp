* ubtau flip-flop clock to output: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* grid point, side state and thresholds
.param vdd={{vdd}} ramp=100p load=1f settle=1n tmax=5p
.param thin={{input_threshold}} thout={{output_threshold}} lo={{slew_lower}} hi={{slew_upper}}
.param p_{{data}}_prep=0 p_{{data}}_a=0 p_{{data}}_b=0

* capture the prepared state at t0, the first measured edge at ta, the second at tb
.param h={ramp+settle} t0=50p ta={t0+2*h} tb={ta+2*h} tstop={tb+h+10p}
.param tdata={ramp+settle/2}

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+h} {vdd} {t0+h+ramp} 0 {ta} 0 {ta+ramp} {vdd} {ta+h} {vdd} {ta+h+ramp} 0 {tb} 0 {tb+ramp} {vdd})
v{{data}} {{data}} 0 pwl(0 {p_{{data}}_prep} {t0+tdata} {p_{{data}}_prep} {t0+tdata+ramp} {p_{{data}}_a} {ta+tdata} {p_{{data}}_a} {ta+tdata+ramp} {p_{{data}}_b})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* every output carries the table's load
* each output at both edges: delay from the clock, 20-80 slew (negative on a
* falling edge) and settled level
.meas tran delay_{{out}}_a trig v({{clock}}) val={thin*vdd} rise=1 td={ta} targ v(o_{{out}}) val={thout*vdd} cross=1 td={ta}
.meas tran slew_{{out}}_a trig v(o_{{out}}) val={lo*vdd} cross=1 td={ta} targ v(o_{{out}}) val={hi*vdd} cross=1 td={ta}
.meas tran end_{{out}}_a find v(o_{{out}}) at={ta+h}
.meas tran delay_{{out}}_b trig v({{clock}}) val={thin*vdd} rise=1 td={tb} targ v(o_{{out}}) val={thout*vdd} cross=1 td={tb}
.meas tran slew_{{out}}_b trig v(o_{{out}}) val={lo*vdd} cross=1 td={tb} targ v(o_{{out}}) val={hi*vdd} cross=1 td={tb}
.meas tran end_{{out}}_b find v(o_{{out}}) at={tb+h}

* the gate of each output's stage: the time from the input's threshold at
* which it crosses each level of its swing
{{stage_probes}}

* supply charge of each edge and leakage before it
.meas tran q_a integ i(vdd_dut) from={ta} to={ta+h}
.meas tran leak_a avg i(vdd_dut) from={ta-settle/4} to={ta}
.meas tran q_b integ i(vdd_dut) from={tb} to={tb+h}
.meas tran leak_b avg i(vdd_dut) from={tb-settle/4} to={tb}

.end
