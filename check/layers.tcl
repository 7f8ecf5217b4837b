# Magic types of the kit that the checks share

namespace eval layers {
    # Tap diffusion on the substrate with its contacts
    variable tap_contacts {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
    variable tap [concat {psubdiff ptapdiff hvpsubdiff hvptapdiff} $tap_contacts]

    # Tap diffusion in an n-well with its contacts
    variable well_tap_contacts {nsubdiffcont ntapdiffcont hvnsubdiffcont hvntapdiffcont}
    variable well_tap [concat {nsubdiff ntapdiff hvnsubdiff hvntapdiff} $well_tap_contacts]

    # Each kind of guard ring, its tap and its contacts
    variable rings [dict create ptap [list $tap $tap_contacts] ntap [list $well_tap $well_tap_contacts]]

    # Types that carry each metal, from the contact section of the kit's tech file
    variable metal [dict create \
        metal1 [concat {metal1 rmetal1 via1 polycont ndiffc pdiffc nsubdiffcont ntapdiffcont
                        ndiodecont pdiodecont schottkycont nemitterc varcontact hvndiffc hvpdiffc
                        hvnsubdiffcont hvntapdiffcont hvnemitterc} $tap_contacts] \
        metal2 {metal2 rmetal2 via1 via2} \
        metal3 {metal3 rmetal3 via2 via3} \
        metal4 {metal4 rmetal4 via3 via4} \
        metal5 {metal5 rm5 via4 via5} \
        metal7 {metal7 rm7 via6}]
}
