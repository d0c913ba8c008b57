# ============================================================================
# template.tcl    Cell template of the sable-pair library, in um
# ============================================================================

namespace eval ::sab::template {

    # ------------------------------------------------------------------------
    # Site and grids
    # ------------------------------------------------------------------------
    variable site_width        0.48
    variable site_height       26.46
    variable place_pitch_x     0.48
    variable m2_pitch          0.48
    variable m2_offset         0.24
    variable m3_pitch          0.42
    variable m3_offset         0.21
    variable grid              0.005

    # ------------------------------------------------------------------------
    # Outer ring, ptap1 tied to VEE, flush with the outline
    # ------------------------------------------------------------------------
    variable ptap_width        1.00

    # Magic's pSD past ring Activ
    variable psd_overhang      0.03

    # ------------------------------------------------------------------------
    # Inner ring, ntap1 in NWell tied to VCC
    # ------------------------------------------------------------------------
    variable ntap_width        1.00
    variable nwell_enclosure   0.24
    variable nwell_tie_space   0.24
    variable ntap_side_offset  1.48
    variable ntap_rail_offset  2.80

    # ------------------------------------------------------------------------
    # Supply rails, Metal1, whole width, mirrored about the centre line
    # ------------------------------------------------------------------------
    # Rail widths from Metal1 rating
    variable m1_ma_per_um      1.0
    variable vee_rail_width    2.00
    variable vcc_rail_width    2.00
    variable vcc_rail_offset   2.30

    # Outer ring contacts keep this gap from the VCC rails, because a
    # contact under a VCC rail would short VCC to VEE.
    variable ptap_side_gap     0.30

    # ------------------------------------------------------------------------
    # Supply jumpers, Metal2, one for each supply in every cell
    # ------------------------------------------------------------------------
    variable jumper_width      0.72

    # ------------------------------------------------------------------------
    # Bias rail VB, Metal3 at half height
    # ------------------------------------------------------------------------
    variable vb_width          0.50
    variable vb_center         13.23

    # ------------------------------------------------------------------------
    # Local supply filter, Metal5 to TopMetal1 over the cell
    # ------------------------------------------------------------------------
    # These layers are reserved for the filter capacitor, and a block routes
    # on Metal1 to Metal4 only. The edge spaces are half the spacing of wide
    # Metal5 (Mn.f) and of TopMetal1 (TM1.b, rounded up) to keep plates of
    # abutting cells and rows apart.
    variable reserved_layers   {Metal5 TopVia1 TopMetal1}
    variable m5_edge_space     0.30
    variable tm1_edge_space    0.85
    variable m5_island_space   0.30
    variable mim_enclosure     0.60

    # The load branch filter drops at most this much at its highest
    # resistance, which keeps 10 mV inside the lowest 1 of the L1 window.
    variable filter_drop_max   0.040

    # ------------------------------------------------------------------------
    # Signal pins, Metal2 on the vertical route grid
    # ------------------------------------------------------------------------
    variable pin_width         0.24

    # ------------------------------------------------------------------------
    # Device keep-out from the inner ring's NWell
    # ------------------------------------------------------------------------
    variable device_space      0.24

    # ------------------------------------------------------------------------
    # Supply, levels and headroom, V
    # ------------------------------------------------------------------------
    variable vcc_typ           2.50
    variable vcc_slow          2.375
    variable vcc_soa_max       2.625
    variable temp_soa_min      -40
    variable temp_soa_max      125
    variable swing_leg         0.300
    variable swing_diff_min    0.500
    variable vce_max           1.5
    variable vbc_fwd_max       0.4
    variable vbe_cold          0.92
    variable vbe_typ           0.87
    variable vbe_hot           0.79
    variable tail_degen_drop   0.20
    variable tail_series_drop  0.30
    variable two_level_vce_min 0.33

    # ------------------------------------------------------------------------
    # Port levels, V below VCC
    # ------------------------------------------------------------------------
    # Inputs are driven as an L1 output at its lowest allowed 1, with the
    # nominal swing below it. The L2 window is the L1 window less the
    # follower's largest and smallest VBE at tt, ss and sf, with 10 mV kept
    # at each end, and the L2 level run fails on any other value.
    variable l1_drive_zero     0.35
    variable l1_drive_one      0.05
    variable l1_out_zero       0.30
    variable l1_out_one        0.05
    variable l2_out_zero       1.05
    variable l2_out_one        0.90

    # ------------------------------------------------------------------------
    # Tail unit
    # ------------------------------------------------------------------------
    variable tail_ua           800
    variable tail_nx           1
    variable degen_ohm         250

    # ------------------------------------------------------------------------
    # Emitter-follower output
    # ------------------------------------------------------------------------
    # Bench inputs have linear edges of input_edge_ps. The follower branch
    # filter drops follower_drop at typ and about 8 % more at res_wcs and
    # 125 C, and the follower sees this as forward base-collector voltage
    # while its input is at VCC.
    variable input_edge_ps     20
    variable follower_drop     0.24
}
