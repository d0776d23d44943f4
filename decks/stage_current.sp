* ubtau output stage DC current: {{cell}} pin {{pin}} at {{corner}}
.lib {{model_library}} {{models}}
.temp {{temperature}}

* the pin's two devices as the kit's netlist gives them, gate and pin driven;
* the session sweeps vpin inside vgate and writes i(vpin)
vdd_stage vdd_stage 0 {{vdd}}
vgate gate 0 0
vpin pin 0 0
{{devices}}

.end
