* {{pin}}: levels at DC and after the preset steps at tp1, tp2 and tp3, then ramps a and b
Vin_{{pin}} {{pin}} 0 pwl(0 {l0_{{pin}}} {tp1} {l0_{{pin}}} {tp1+tf} {l1_{{pin}}} {tp2} {l1_{{pin}}} {tp2+tf} {l2_{{pin}}}
+ {tp3} {l2_{{pin}}} {tp3+tf} {l3_{{pin}}} {ta_{{pin}}} {l3_{{pin}}} {ta_{{pin}}+ra_{{pin}}} {la_{{pin}}}
+ {tb_{{pin}}} {la_{{pin}}} {tb_{{pin}}+rb_{{pin}}} {lb_{{pin}}})
