magic
tech sky130A
magscale 1 2
<< checkpaint >>
rect -500 -500 500 500
<< ndiff >>
rect -73 -100 73 100
<< polycont >>
rect -17 138 17 172
<< metal1 >>
rect -29 132 29 178
rect -67 -100 -21 100
rect 21 -100 67 100
<< viali >>
rect -61 -88 -27 88
<< end >>
