* {{output}} pull for three_state_disable, left open
* Counter-case of the pull resistor. At 1e15 ohm the released output keeps
* its level, so the timed move of disable_move x VDD is never made.
.param pull_ohm = 1e15
.param disable_move = 0.1
Rpull_{{output}} {{output}} pull_{{output}} {pull_ohm}
Vpull_{{output}} pull_{{output}} 0 {pull_to_{{output}}}
