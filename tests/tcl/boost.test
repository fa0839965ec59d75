package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# REFUSED CALLS OF THE BOOST DOMAIN CELLS

foreach {label call message} {
    lvlconv-device   {birlk::cell lvlconv -sizes {MX {w 1}}}          {*unknown device MX*}
    lvlconv-narrow   {birlk::cell lvlconv -sizes {MN1 {w 0.41}}}      {*W of MN1 = 0.41 um is below the kit's minimum of 0.42 um*}
    lvlconv-oxide    {birlk::cell lvlconv -sizes {MC1 {dev nfet_01v8}}} {*MC1 must be a thick-oxide NMOS kind*}
    lvlconv-header   {birlk::cell lvlconv -sizes {MH {dev nfet_01v8_lvt}}} {*MH must be a thick-oxide NMOS kind*}
    lvlconv-latch    {birlk::cell lvlconv -sizes {MP1 {dev pfet_g5v0d10v5}}} {*MP1 must be a thin-oxide PMOS kind*}
    lvlconv-series   {birlk::cell lvlconv -sizes {MQ1 {dev pfet_g5v0d10v5}}} {*MQ1 must be a thin-oxide PMOS kind*}
    lvlconv-pulldown {birlk::cell lvlconv -sizes {MK {dev nfet_01v8}}}   {*MK must be a thick-oxide NMOS kind*}
    lvlconv-decap    {birlk::cell lvlconv -sizes {MD {dev nfet_g5v0d10v5}}} {*MD must be a thin-oxide NMOS kind*}
    lvlconv-contacts {birlk::cell lvlconv -sizes {MS {w 1.0}}}        {*W of MS must be at least 1.2 um to hold its source and drain contacts apart*}
    lvlconv-option   {birlk::cell lvlconv -pitch 3}                   {*unknown option -pitch*}
    wlkeeper-kind    {birlk::cell wlkeeper -sizes {MPK {dev nokit}}}  {*unknown device nokit*}
    wlkeeper-output  {birlk::cell wlkeeper -sizes {MPO {dev pfet_g5v0d10v5}}} {*MPO must be a thin-oxide PMOS kind*}
    wlkeeper-header  {birlk::cell wlkeeper -sizes {MHK {dev nfet_01v8}}} {*MHK must be a thick-oxide NMOS kind*}
    wlkeeper-stack   {birlk::cell wlkeeper -sizes {MNS {dev nfet_01v8_lvt}}} {*MNS must be a thick-oxide NMOS kind*}
    wlkeeper-narrow  {birlk::cell wlkeeper -sizes {MNO {w 1.0}}}      {*W of MNO must be at least 1.2 um to hold its source and drain contacts apart*}
    wlkeeper-option  {birlk::cell wlkeeper -pitch 3}                  {*unknown option -pitch*}
    bldrv-device     {birlk::cell bldrv -sizes {PU0 {l 0.5}}}         {*unknown device PU0*}
    bldrv-header     {birlk::cell bldrv -sizes {MHB {w 16.01}}}       {*W of MHB does not split into 9 fingers on the 5 nm grid*}
    bldrv-footer     {birlk::cell bldrv -sizes {MF {w 1.0}}}          {*W of MF must be at least 1.2 um to hold two contacts side by side*}
    bldrv-capacitor  {birlk::cell bldrv -sizes {MDB {dev nfet_g5v0d10v5}}} {*MDB must be a thin-oxide NMOS kind*}
    bldrv-fold       {birlk::cell bldrv -sizes {MDB {w 3.005}}}       {*W of MDB does not split into 2 fingers on the 5 nm grid*}
    bldrv-option     {birlk::cell bldrv -pitch 3}                     {*unknown option -pitch*}
} {
    test boost-$label "a refused call is stopped with a clear error: $call" -body $call \
        -returnCodes error -match glob -result $message
}

# FOLDED DEVICES
# A short device is split into fingers of at least 2 um that lie on the 5 nm grid, and a long
# one stays whole unless the cell folds long devices too.

foreach {label size fold fingers} {
    wide      {w 12.0 l 0.15} {}  6
    uneven    {w 8.01 l 0.15} {}  3
    narrow    {w 3.9 l 0.15}  {}  1
    long      {w 4.0 l 2.0}   {}  1
    keeper    {w 4.0 l 2.0}   4.0 2
} {
    test boost-fingers-$label "a device of $size folded up to L $fold has $fingers fingers" \
        -body [list birlk::lvlconv::fingers $size $fold] -result $fingers
}

test boost-refused-nothing {a refused converter creates no cell} -body {
    foreach name {bldrv wlkeeper lvlconv} {
        birlk::drop $name
    }
    catch {birlk::cell lvlconv -sizes {MN1 {w 0.41}}}
    cellname list exists lvlconv
} -result 0

cleanupTests
