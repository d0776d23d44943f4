* ubtau stage playback: {{net}} {{arc}} {{edge}} at {{corner}}, written by stage_playback
.lib {{model_library}} {{models}}
.temp {{temperature}}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* the gate waveform was rebuilt at this input slew and Ceff; the cell's
* input crossed its threshold at tin and the gate leaves its start at tfirst
.param vdd={{vdd}} gslew={{input_slew}} gceff={{ceff}}
.param tin={{input_time}} tfirst={{first_knot}}
.param thout={{output_threshold}} first={{slew_first}} last={{slew_last}}

* the pin's two devices, their gate driven by the rebuilt waveform, into the tree
vdd_stage vdd_stage 0 {vdd}
vgate gate 0 pwl(
{{gate_waveform}}
+ )
{{devices}}
.include "{{net_deck}}"
xnet pin {{sink_nodes}} {{net}}
{{loads}}

.tran {{step}} {{stop}} 0 {{step}}

* the point, the levels when the gate leaves its start, then delays from
* the input's threshold and 20-80 slews
.meas tran gate_slew param='gslew'
.meas tran gate_ceff param='gceff'
.meas tran supply find v(vdd_stage) at={tfirst}
.meas tran start_{{probe}} find v({{probe}}) at={tfirst}
.meas tran delay_{{probe}} trig at={tin} targ v({{probe}}) val={thout*vdd} {{direction}}=1
.meas tran slew_{{probe}} trig v({{probe}}) val={first*vdd} {{direction}}=1 targ v({{probe}}) val={last*vdd} {{direction}}=1

.end
