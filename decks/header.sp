* sky130A combined device models, process {{process}}, res {{res}}, cap {{cap}}
* The combined files are included one by one because the .lib form loads about 25 times slower.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{includes}}
.option num_threads=1
.temp {{temperature}}
