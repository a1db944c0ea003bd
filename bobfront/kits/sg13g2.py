"""IHP SG13G2: 1.2 V sg13_lv_nmos and sg13_lv_pmos."""

from bobfront.kits import Kit

KIT = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    pdk="ihp-sg13g2",
    vdd=1.2,
    magic_tech="ihp-sg13g2",
    magic_rc="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
    devices={
        "nmos": "sg13_lv_nmos",
        "pmos": "sg13_lv_pmos",
    },
    # no local interconnect: Cont lands on Metal1
    layers={
        "nwell": "nwell",
        "diff_n": "ndiff",
        "diff_p": "pdiff",
        # nsd and psd are the plain ties; Magic's ntap and ptap are the ntap1 and ptap1
        # tie resistors, which extract as devices
        "tap_n": "nsd",
        "tap_p": "psd",
        "cont_diff_n": "ndc",
        "cont_diff_p": "pdc",
        "cont_tap_n": "nsc",
        "cont_tap_p": "psc",
        "poly": "poly",
        "cont_poly": "pc",
        "r0": "metal1",
        "v01": "via1",
        "r1": "metal2",
        "v12": "via2",
        "r2": "metal3",
        "v23": "via3",
        "r3": "metal4",
    },
    routing=("r0", "r1", "r2", "r3"),
    vias={("r0", "r1"): "v01", ("r1", "r2"): "v12", ("r2", "r3"): "v23"},
    # nanometres, SG13G2 Layout Rules chapter 5, checked against Magic's DRC
    rules={
        "grid": 5,
        # device limits (Gat.a1, Gat.a2, Act.a)
        "nmos_w_min": 150,
        "nmos_l_min": 130,
        "pmos_w_min": 150,
        "pmos_l_min": 130,
        # activ (Act.a, Act.b, Act.c, Act.d)
        "diff_width": 150,
        "diff_space": 210,
        "diff_ext": 230,
        "tap_min_area": 122000,
        # gate poly (Gat.a, Gat.b, Gat.c)
        "poly_width": 130,
        "poly_space": 180,
        "poly_endcap": 180,
        # contacts (Cnt.a to Cnt.f)
        # Magic draws Cont at its cut size. The enclosures hold on every side and have no
        # one-direction variant, so each _dir value repeats its plain one. Taps have no rule
        # of their own and take Cnt.c. Arrays above 4 x 4 need 200 nm spacing (Cnt.b1),
        # which Magic's GDS output applies by itself.
        "cont": 160,
        "cont_space": 180,
        "diff_enc_cont": 70,
        "diff_enc_cont_dir": 70,
        "tap_enc_cont": 70,
        "cont_gate_space": 110,
        "cont_poly_pdiff_space": 140,
        "cont_poly_diff_space": 140,
        "poly_enc_cont": 70,
        "poly_enc_cont_dir": 70,
        # metal 1 (M1.a, M1.b, M1.c1, M1.d)
        "r0_width": 160,
        "r0_space": 180,
        "r0_enc_cont_dir": 50,
        "r0_enc_v01": 5,
        "r0_enc_v01_dir": 45,
        "r0_min_area": 90000,
        # Via1 to Via3 are counted as Magic draws them: a 200 nm square holding the 190 nm
        # cut (V1.a, Vn.a) and the 5 nm metal enclosure of Mn.c and Vn.c. Spacings are the
        # cut spacing less 10 nm, and each enclosure is the rule less those 5 nm. Metal1
        # must also clear a drawn Via1 by 5 nm on every side and 45 nm at an end (V1.c,
        # V1.c1), which r0_enc_v01 and r0_enc_v01_dir carry.
        # via1 (V1.a, V1.b, Mn.c, Mn.c1)
        "v01": 200,
        "v01_space": 210,
        "r1_enc_v01": 0,
        "r1_enc_v01_dir": 45,
        # metal 2 (Mn.a, Mn.b, Mn.d)
        "r1_width": 200,
        "r1_space": 210,
        "r1_min_area": 144000,
        # via2 (Vn.a, Vn.b, Vn.c1, Mn.c1)
        "v12": 200,
        "v12_space": 210,
        "r1_enc_v12_dir": 45,
        "r2_enc_v12_dir": 45,
        # metal 3 (Mn.a, Mn.b, Mn.d)
        "r2_width": 200,
        "r2_space": 210,
        "r2_min_area": 144000,
        # via3 (Vn.a, Vn.b, Vn.c1, Mn.c)
        "v23": 200,
        "v23_space": 210,
        "r2_enc_v23_dir": 45,
        "r3_enc_v23": 0,
        # metal 4 (Mn.a, Mn.b, Mn.d)
        "r3_width": 200,
        "r3_space": 210,
        "r3_min_area": 144000,
        # wells (NW.a, NW.b1, NW.c to NW.f)
        # Wells on different nets need 1.8 um of PWell between them (NW.b1). Magic checks
        # only the 0.62 um same-net spacing of NW.b, below which it merges the wells.
        "nwell_width": 620,
        "nwell_space": 1800,
        "nwell_enc_pdiff": 310,
        "nwell_enc_ntap": 240,
        "ndiff_nwell_space": 310,
        "ptap_nwell_space": 240,
    },
    # The devices are subcircuits around PSP 103 models, sized in metres. ngspice must load
    # the PSP model from the kit's OSDI library (psp103.osdi) before it reads the deck.
    # Corners are the sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs of this library,
    # each also with _mismatch and _stat variants; resistors and capacitors have their
    # own corner libraries (res_typ, res_wcs, res_bcs and cap_typ, cap_wcs, cap_bcs).
    spice={
        "prefix": "X",
        "unit": "u",
        "lib": "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    },
)
