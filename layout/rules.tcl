namespace eval rules {
    variable pitch 17.0

    # contacts and their surrounds
    variable contact 0.17
    variable diff_surround 0.06
    variable li_surround 0.08
    variable m1_surround 0.03
    variable m1_surround_end 0.06
    variable via1_surround 0.085

    # device geometry
    variable diff_spacing 0.27
    variable gate_to_contact 0.06
    variable gate_extension 0.13
}
