magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -542 -542 2542 542
<< nsubdiff >>
rect -480 -480 2480 -400
rect -480 400 2480 480
rect -480 -400 -400 400
rect 2400 -400 2480 400
<< nsubdiffcont >>
rect 1000 -456 1032 -424
rect 1000 424 1032 456
rect -456 0 -424 32
rect 2424 0 2456 32
<< metal1 >>
rect -480 -480 2480 -400
rect -480 400 2480 480
rect -480 -400 -400 400
rect 2400 -400 2480 400
<< end >>
