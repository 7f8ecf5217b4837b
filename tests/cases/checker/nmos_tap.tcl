# Draw one nmos with a substrate tap beside it, and write it as GDS

set folder $env(BEDTRIM_CASE_FOLDER)

proc paint_um {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

load nmos_tap -silent
units microns
snap internal

# Gate across the diffusion, with a contact on each side and on the gate's end
paint_um ndiff 0 0 1.2 1.0
paint_um poly 0.5 -0.3 0.7 1.3
paint_um poly 0.45 1.3 0.75 1.63
paint_um ndiffc 0.1 0.42 0.26 0.58
paint_um ndiffc 0.94 0.42 1.1 0.58
paint_um pc 0.52 1.4 0.68 1.56

# Contacted substrate tap 1.8 um to the right, in no ring
paint_um psd 3.0 0 3.6 1.0
paint_um psc 3.22 0.42 3.38 0.58

# Metal1 pads, each labelled as a port
foreach {name x0 y0 x1 y1} {S 0.05 0.35 0.31 0.65 D 0.89 0.35 1.15 0.65 G 0.45 1.35 0.75 1.61 VSS 3.15 0.35 3.45 0.65} {
    paint_um m1 $x0 $y0 $x1 $y1
    label $name c metal1
    port make
}
gds write [file join $folder nmos_tap.gds]
puts "drew nmos_tap"
quit -noprompt
