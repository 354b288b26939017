namespace eval rules {
    variable pitch 17.0

    # contacts and their surrounds
    variable contact 0.17
    variable diff_surround 0.06
    variable poly_surround 0.08
    variable li_surround 0.08
    variable m1_surround 0.03
    variable m1_surround_end 0.06
    variable via1 0.26
    variable via1_m1_end 0.085

    # device geometry
    variable gate_to_contact 0.06
    variable gate_extension 0.13
    variable diff_extension 0.29
    variable polycont_to_diff 0.19

    # spacings
    variable diff_spacing 0.27
    variable poly_spacing 0.21
    variable li_spacing 0.17
    variable m1_spacing 0.14
    variable m2_spacing 0.14
}
