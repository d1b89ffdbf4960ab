* Alternative model header: the same sky130A models as decks/header.sp in other words
.option num_threads=1
.temp {{temperature}}
* process {{process}}, resistor corner {{res}}, capacitor corner {{cap}}
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{includes}}
