* {{output}} pull for three_state_disable
* Once the driver lets go, the output moves through pull_ohm toward the rail
* opposite its driven level. The delay is timed from the input's threshold to
* a move of disable_move x VDD from the level at the input edge's start.
.param pull_ohm = 10k
.param disable_move = 0.1
Rpull_{{output}} {{output}} pull_{{output}} {pull_ohm}
Vpull_{{output}} pull_{{output}} 0 {pull_to_{{output}}}
