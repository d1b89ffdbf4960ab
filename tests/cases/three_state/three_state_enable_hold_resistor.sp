* {{output}} held through a resistor for three_state_enable
* Counter-case of the preset switch. The hold resistor stays on the output
* after the enable edge, so the driver settles against it short of the rail.
Rpreset_{{output}} {{output}} preset_{{output}} 10k
Vpreset_{{output}} preset_{{output}} 0 {preset_{{output}}}
