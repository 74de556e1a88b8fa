# Layout rules used by the drawing code, in nanometres.
# Values follow the sky130A Magic DRC deck (rule names in brackets).

namespace eval kindred {
    variable rules [dict create \
        grid                 5 \
        diff_width         150 \
        diff_space         270 \
        region_width       290 \
        poly_width         150 \
        poly_space         210 \
        poly_endcap        130 \
        poly_diff_space     75 \
        contact            170 \
        contact_space      170 \
        diff_cont_vert      60 \
        pc_center          320 \
        pc_poly_enclosure   80 \
        pc_poly_side        50 \
        li_width           170 \
        li_space           170 \
        li_cont_enclosure   80 \
        li_area          56100 \
        mcon               170 \
        mcon_space         190 \
        m1_mcon_side        30 \
        m1_mcon_end         60 \
        m1_width           140 \
        m1_space           140 \
        m1_area          83000 \
        via1               260 \
        via1_space          60 \
        m_via1_end          30 \
        m2_width           140 \
        m2_space           140 \
        m2_area          67600 \
        tap_cont_enclosure 120 \
        ring_clearance     400 \
        nwell_diff_enclosure 180 \
        nwell_ndiff_space  340 \
        nwell_width        840 \
        bus_width          320 \
        bus_pitch          600 \
        middle_pitch       460 \
        row_gap            400 \
        column_clearance   300 \
        column_pitch       460 \
        res_space          480 \
        res_head          2160 \
        res_length_delta   160 \
        res_diff_space     480 \
        tap_reach        15000 \
        res_bus_width     1000 \
        res_bus_space      300 \
        region_column_pitch 360 \
        m2_sheet_mohm      125 \
        source_bus_mohm   2000 \
    ]
    # bus_width holds a via1 with m1 and m2 end enclosure (via.5a, met2.5).
    # ring_clearance keeps the implants of ring and row apart.
    # middle_pitch spaces the landing-high buses between two rows that share
    # their tracks (met2.2).
    # column_pitch keeps the metal2 landings of neighbouring columns apart.
    # res_head holds one 2 um contact slot (licon.1c); the extracted length
    # of a res_xhigh_po body is its drawn length plus res_length_delta.
    # region_column_pitch keeps the mcon and via1 cuts of two contact
    # columns apart. m2_sheet_mohm is the kit's Magic extraction value.
}

proc kindred::rule {name} {
    variable rules
    return [dict get $rules $name]
}
