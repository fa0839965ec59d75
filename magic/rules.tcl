namespace eval birlk {
    # Values in microns, keyed by the kit rule they come from; a sum of two rules names both.
    variable rule
    array set rule {
        poly.1a            0.15
        poly.1b            0.35
        poly.2             0.21
        poly.4             0.075
        poly.7             0.25
        poly.8             0.13
        hvpoly.13          0.50
        difftap.2          0.42
        difftap.3          0.27
        diff/tap.8         0.18
        diff/tap.9         0.34
        diff/tap.10        0.18
        diff/tap.15a       0.30
        diff/tap.15b       0.37
        diff/tap.17        0.33
        diff/tap.19        0.33
        hvdifftap.18       0.43
        hvdifftap.23       0.18

        nwell.1            0.84
        nwell.2a           1.27
        nwell.8            2.00
        hvi.2a             0.70
        hvi.5              0.70
        hvntm.3            0.185
        hvntm.4            0.185
        lvtn.3b+lvtn.4b    0.415

        licon.1            0.17
        licon.2            0.17
        licon.5a           0.04
        licon.5c           0.06
        licon.7            0.12
        licon.8            0.05
        licon.8a           0.08
        licon.11           0.055
        licon.14           0.19
        licon.15           0.10
        npc.2              0.27
        licon.9+psdm.5a    0.235
        nsd.5a             0.125
        nsdm.2             0.38
        psd.5b             0.125
        li.3               0.17
        li.5               0.08

        ct.1               0.17
        m1.1               0.14
        m1.2               0.14
        m1.4               0.03
        m1.5               0.06

        via.1a             0.15
        via.4a             0.055
        via.5a             0.085
        m2.2               0.14
        m2.4               0.055
        m2.5               0.085

        via2.1a            0.20
        via2.4             0.04
        via2.5             0.085
        m3.1               0.30
        m3.2               0.30
        m3.4               0.065
        m3.6               0.24
        via3.1             0.20
        via3.4             0.06
        via3.5             0.09
        m4.1               0.30
        m4.2               0.30
        m4.3               0.065
        via4.1             0.80
        via4.4             0.19
        m5.1               1.60
        m5.2               1.60
        m5.3               0.31
    }

    # Each kind of MOS device: Magic's layers, its well, and the rules for its smallest W and L.
    variable kinds {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8 gate nmos diff ndiff contact ndiffc
            tap psubdiff tapcontact psubdiffcont well {} thick 0 wmin difftap.2 lmin poly.1a
        }
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8 gate pmos diff pdiff contact pdiffc
            tap nsubdiff tapcontact nsubdiffcont well nwell thick 0 wmin difftap.2 lmin poly.1a
        }
        nfet_01v8_lvt {
            model sky130_fd_pr__nfet_01v8_lvt gate nmoslvt diff ndiff contact ndiffc
            tap psubdiff tapcontact psubdiffcont well {} thick 0 wmin difftap.2 lmin poly.1a
        }
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt gate pmoslvt diff pdiff contact pdiffc
            tap nsubdiff tapcontact nsubdiffcont well nwell thick 0 wmin difftap.2 lmin poly.1b
        }
        nfet_g5v0d10v5 {
            model sky130_fd_pr__nfet_g5v0d10v5 gate mvnmos diff mvndiff contact mvndiffc
            tap mvpsubdiff tapcontact mvpsubdiffcont well {} thick 1 wmin difftap.2 lmin hvpoly.13
        }
        pfet_g5v0d10v5 {
            model sky130_fd_pr__pfet_g5v0d10v5 gate mvpmos diff mvpdiff contact mvpdiffc
            tap mvnsubdiff tapcontact mvnsubdiffcont well nwell thick 1 wmin difftap.2 lmin hvpoly.13
        }
    }
}

proc birlk::rule {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "birlk: no rule value named $name"
    }
    return $rule($name)
}
