# SKY130 rule values used by the generators, in microns

namespace eval gazlay {
    variable rule
    array set rule {
        grid            0.005

        contact         0.17
        diff_contact_enclosure   0.06
        contact_to_gate          0.06
        diff_spacing             0.28
        mv_diff_spacing          0.31
        poly_endcap              0.13
        poly_spacing             0.21
        poly_contact_enclosure   0.05
        poly_contact_end         0.08
        poly_contact_to_diff     0.30

        li_width                 0.17
        li_spacing               0.17
        li_contact_end           0.08

        mcon_m1_side             0.045
        mcon_m1_end              0.06
        m1_strip                 0.26
        m1_spacing               0.14

        via1                     0.26
        via2                     0.28
        via3                     0.32
        via1_m1_end              0.03
        via2_m2_end              0.045
        m2_bus                   0.30
        m2_spacing               0.20
        m3_spacing               0.30
        bus_overhang             0.20
        bus_clearance            0.35

        strap                    0.33
        strap_pitch              0.70
        strap_margin             0.20
        strap_end                0.05

        track_pitch              0.70
        array_unit_gap           0.605
        array_row_gap            0.30
        array_tap_gap            0.45
        array_rail_over          0.03
        array_pad_over           0.06
        array_tap_contact        0.85
        array_ring_contacts      3.4
        array_stack              0.72

        tap_width                0.29
        ring_clearance           0.60
        ring_m1                  0.29
        nwell_enclosure          0.18
        nwell_width              0.84
        ring_gap                 1.0
        nwell_spacing            1.27
    }

    # Thick-oxide n-well: enclosure of mv p+ diffusion and of its mv n+ taps
    # (diff/tap.17, diff/tap.19), spacing to any other n-well (nwell.8), and
    # spacing to n+ diffusion and p+ taps outside it (diff/tap.18, diff/tap.20)
    array set rule {
        mv_nwell_enclosure       0.33
        mv_nwell_tap_enclosure   0.33
        mv_nwell_spacing         2.0
        mv_nwell_to_ndiff        0.43
        mv_nwell_to_ptap         0.43
    }

    # Per-device table: model, Magic layer types, minimum sizes, bulk and ring
    variable device
    array set device {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8
            diff ndiff contact ndc
            wmin 0.42 lmin 0.15 lmax 100 wmax 100
            well {} ring substrate bulk VSS mv 0
        }
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8
            diff pdiff contact pdc
            wmin 0.42 lmin 0.15 lmax 100 wmax 100
            well nwell ring nwell bulk VDD mv 0
        }
        nfet_g5v0d10v5 {
            model sky130_fd_pr__nfet_g5v0d10v5
            diff mvndiff contact mvndc
            wmin 0.42 lmin 0.5 lmax 100 wmax 100
            well {} ring substrate bulk VSS mv 1
        }
        pfet_g5v0d10v5 {
            model sky130_fd_pr__pfet_g5v0d10v5
            diff mvpdiff contact mvpdc
            wmin 0.42 lmin 0.5 lmax 100 wmax 100
            well nwell ring nwell bulk VDDA mv 1
        }
    }

    # Ring kinds: tap layers for thin and thick oxide neighbours, and the supply
    # of a ring drawn with no body net of its own
    variable ringkind
    array set ringkind {
        substrate {tap psd tapc psc mvtap mvpsd mvtapc mvpsc net VSS}
        nwell     {tap nsd tapc nsc mvtap mvnsd mvtapc mvnsc net VDD}
    }
}
