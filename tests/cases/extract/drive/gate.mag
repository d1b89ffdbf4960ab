magic
tech sky130A
magscale 1 2
<< scnmos >>
rect 120 47 150 177
<< ndiffc >>
rect 20 63 54 97
rect 76 63 110 97
rect 160 131 194 165
rect 200 131 234 165
rect 160 200 194 234
<< end >>
