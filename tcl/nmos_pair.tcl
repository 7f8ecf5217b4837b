# Interdigitated NMOS pair

# Rows and groups of a pair: sides A and B of sg13_lv_nmos units, ABBA on one row and BAAB on
# the next. size is the unit (finger width, length, fingers) and units the count a side. Side A
# drains to DA under gate GA, side B to DB under GB, and both sources share TAIL. Dummies and
# the ring are on VSS.
proc bedtrim::nmos_pair_plan {size units rows} {
    set groups [dict create A {TAIL DA GA} B {TAIL DB GB}]
    set pattern [mos_rows $size [mos_pattern [list A $units B $units] $rows]]
    return [dict create type nmos rows $pattern groups $groups dummy VSS ring ptap]
}

# Draw a pair in a ptap ring, and return its ports
proc bedtrim::nmos_pair {size units rows} {
    return [mos_draw [nmos_pair_plan $size $units $rows]]
}
