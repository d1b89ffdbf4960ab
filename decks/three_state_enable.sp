* {{output}} preset for three_state_enable
* The switch holds {{output}} at the rail opposite its enabled level and opens
* at t0/2, before the enable edge, so that nothing fights the driver during the
* edge. A hold resistor left on the output would settle short of the 80% level.
Spreset_{{output}} {{output}} preset_{{output}} preset_gate_{{output}} 0 vorcc_preset
Vpreset_{{output}} preset_{{output}} 0 {preset_{{output}}}
Vpreset_gate_{{output}} preset_gate_{{output}} 0 pwl(0 1 {0.4*t0} 1 {0.5*t0} 0)
.model vorcc_preset sw vt=0.5 vh=0 ron=1 roff=1e15
