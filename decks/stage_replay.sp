* ubtau output stage replay: {{cell}} pin {{pin}} at {{corner}}, gate from the {{source}} waveform
.lib {{model_library}} {{models}}
.temp {{temperature}}
.option reltol=1e-6 abstol=1e-15

* the pin's two devices into the point's load, the gate driven by a
* waveform; the cell's input crossed its threshold at tin
.param vdd={{vdd}} load={{load}} tin={{input_time}}
.param thout={{output_threshold}} lo={{slew_lower}} hi={{slew_upper}}
vdd_stage vdd_stage 0 {vdd}
vgate gate 0 pwl(
{{gate_waveform}}
+ )
{{devices}}
cload pin 0 {load}

.tran {{step}} {{stop}} 0 {{step}}

* delay from the input's threshold and 20-80 slew at the pin (negative on a fall)
.meas tran delay trig at={tin} targ v(pin) val={thout*vdd} cross=1
.meas tran slew trig v(pin) val={lo*vdd} cross=1 targ v(pin) val={hi*vdd} cross=1

.end
