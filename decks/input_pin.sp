* ubtau input pin capacitance and internal energy: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* the pin pulses twice from its resting level; the second pulse is measured
.param vdd={{vdd}} ramp=100p tmax=5p settle=1n load=1f
.param rest=0 active={vdd}
.param h={ramp+settle} t0=50p ta={t0+2*h} tb={ta+h} tstop={tb+h+10p}

{{held}}
v{{pin}} {{pin}} 0 pwl(0 {rest} {t0} {rest} {t0+ramp} {active} {t0+h} {active} {t0+h+ramp} {rest} {ta} {rest} {ta+ramp} {active} {tb} {active} {tb+ramp} {rest})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* charge into the pin, supply charge and leakage, for each edge
.meas tran qpin_a integ i(v{{pin}}) from={ta} to={tb}
.meas tran qpin_b integ i(v{{pin}}) from={tb} to={tstop-10p}
.meas tran q_a integ i(vdd_dut) from={ta} to={tb}
.meas tran q_b integ i(vdd_dut) from={tb} to={tstop-10p}
.meas tran leak avg i(vdd_dut) from={ta-settle/4} to={ta}
.meas tran end_{{out}}_a find v(o_{{out}}) at={tb}
.meas tran end_{{out}}_b find v(o_{{out}}) at={tstop-5p}
.meas tran start_{{out}} find v(o_{{out}}) at={ta}

.end
