"""SKY130 (sky130A): 1.8 V nfet_01v8 and pfet_01v8.

Rules are in nanometres, from the kit's DRC decks (Magic's sky130A.tech and KLayout's
sky130A_mr.drc). A via's size is the size Magic draws, which includes the metal enclosure
of the cut on all sides; the '_dir' enclosures are the extra that one direction needs.
"""

from bobfront.kits import Kit

KIT = Kit(
    name="sky130",
    signoff_kit="sky130",
    pdk="sky130A",
    vdd=1.8,
    magic_tech="sky130A",
    magic_rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc",
    devices={
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
    },
    layers={
        "nwell": "nwell",
        "diff_n": "ndiff",
        "diff_p": "pdiff",
        "tap_n": "nsd",
        "tap_p": "psd",
        "cont_diff_n": "ndc",
        "cont_diff_p": "pdc",
        "cont_tap_n": "nsc",
        "cont_tap_p": "psc",
        "poly": "poly",
        "cont_poly": "pc",
        "r0": "li",
        "v01": "mcon",
        "r1": "m1",
        "v12": "v1",
        "r2": "m2",
        "v23": "v2",
        "r3": "m3",
    },
    routing=("r0", "r1", "r2", "r3"),
    vias={("r0", "r1"): "v01", ("r1", "r2"): "v12", ("r2", "r3"): "v23"},
    rules={
        "grid": 5,
        "nmos_w_min": 420,
        "nmos_l_min": 150,
        "pmos_w_min": 420,
        "pmos_l_min": 150,
        # diffusion and tap (difftap.1, difftap.3, poly.7, diff/tap.4)
        "diff_width": 150,
        "diff_space": 270,
        "diff_ext": 250,
        "tap_min_area": 70110,
        # poly (poly.1a, poly.2, poly.8)
        "poly_width": 150,
        "poly_space": 210,
        "poly_endcap": 130,
        # contacts (licon.1, licon.2, licon.5, licon.7, licon.11, licon.14, poly enclosure)
        "cont": 170,
        "cont_space": 170,
        "diff_enc_cont": 40,
        "diff_enc_cont_dir": 60,
        "tap_enc_cont": 120,
        "cont_gate_space": 55,
        # poly contact to p+ diffusion (licon.9 with psdm.5a)
        "cont_poly_pdiff_space": 235,
        "cont_poly_diff_space": 190,
        "poly_enc_cont": 50,
        "poly_enc_cont_dir": 80,
        # local interconnect (li.1, li.3, li.5, li.6)
        "r0_width": 170,
        "r0_space": 170,
        "r0_enc_cont_dir": 80,
        # li needs no enclosure of mcon beyond covering it (ct.4)
        "r0_enc_v01": 0,
        "r0_enc_v01_dir": 0,
        "r0_min_area": 56100,
        # mcon (ct.1, ct.2, m1.4, m1.5)
        "v01": 170,
        "v01_space": 190,
        "r1_enc_v01": 30,
        "r1_enc_v01_dir": 60,
        # metal 1 (m1.1, m1.2, m1.6)
        "r1_width": 140,
        "r1_space": 140,
        "r1_min_area": 83000,
        # via (via.1a, via.2, via.4a, via.5a, m2.4, m2.5), drawn with its 55 nm enclosure
        "v12": 260,
        "v12_space": 60,
        "r1_enc_v12_dir": 30,
        "r2_enc_v12_dir": 30,
        # metal 2 (m2.1, m2.2, m2.6)
        "r2_width": 140,
        "r2_space": 140,
        "r2_min_area": 67600,
        # via2 (via2.1a, via2.2, via2.4, via2.5, m3.4), drawn with its 40 nm enclosure
        "v23": 280,
        "v23_space": 120,
        "r2_enc_v23_dir": 45,
        "r3_enc_v23": 25,
        # metal 3 (m3.1, m3.2, m3.6)
        "r3_width": 300,
        "r3_space": 300,
        "r3_min_area": 240000,
        # wells (nwell.1, nwell.2a, diff/tap.8 to diff/tap.11)
        "nwell_width": 840,
        "nwell_space": 1270,
        "nwell_enc_pdiff": 180,
        "nwell_enc_ntap": 180,
        "ndiff_nwell_space": 340,
        "ptap_nwell_space": 130,
    },
    spice={
        "prefix": "X",
        "unit": "",
        "lib": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        # The models scale a device's mismatch by 1/sqrt(l w mult) and ignore m, so a device
        # drawn in m fingers also passes mult = m, as the fingers of the extracted netlist average.
        # LVS drops mult.
        "mismatch_fingers": "mult",
    },
)
