# ----------------------------------------------------------------------------
# ota_devices.tcl
# Unit devices and rows of the two OTAs in the drawn inductors
# ----------------------------------------------------------------------------

# One line a device: the kit's model, one unit's w and l in um, then drain,
# gate and source. The units are those of the OTA schematics, where their
# sizes are argued, and the units of a device are joined in parallel by the
# tracks.
array set devices {
    diso {
        MD    nfet_01v8_lvt  2.5   2    ibias ibias vss
        MTA   nfet_01v8_lvt  2.5   2    sa    ibias vss
        MTB   nfet_01v8_lvt  2.5   2    sb    ibias vss
        MN    nfet_01v8_lvt  2.5   2    vcp   ibias vss
        MA1   nfet_01v8_lvt  2.5   1    nl    inp   sa
        MA2   nfet_01v8_lvt  2.5   1    nr    inn   sa
        MB1   nfet_01v8_lvt  2.5   1    nr    inp   sb
        MB2   nfet_01v8_lvt  2.5   1    nl    inn   sb
        MCL   nfet_01v8_lvt  2.5   0.5  dl    vcn   nl
        MCR   nfet_01v8_lvt  2.5   0.5  out   vcn   nr
        MCB1  nfet_01v8      2.5   4    vcn   vcn   vr1
        MCB2  nfet_01v8      2.5   4    vr1   vcn   vr2
        MCB3  nfet_01v8      2.5   4    vr2   vcn   vr3
        MCB4  nfet_01v8      2.5   4    vr3   vcn   sb
        MQL   pfet_01v8_lvt  2     0.5  dl    vcp   pl
        MQR   pfet_01v8_lvt  2     0.5  out   vcp   pr
        MPL   pfet_01v8_lvt  2     1    pl    dl    vdd
        MPR   pfet_01v8_lvt  2     1    pr    dl    vdd
        MPT   pfet_01v8_lvt  2     12   vx    vcp   vdd
        MPB   pfet_01v8_lvt  2     0.5  vcp   vcp   vx
        MPU   pfet_01v8_lvt  2     12   vcn   vcp   vdd
    }
    sido {
        MD    nfet_01v8_lvt  0.75  2    ibias ibias vss
        MTA   nfet_01v8_lvt  0.75  2    sa    ibias vss
        MTB   nfet_01v8_lvt  0.75  2    sb    ibias vss
        MN    nfet_01v8_lvt  0.75  2    vcp   ibias vss
        MA1P  nfet_01v8_lvt  0.75  1    nlp   in    sa
        MA2P  nfet_01v8_lvt  0.75  1    nrp   ref   sa
        MB1P  nfet_01v8_lvt  0.75  1    nrp   in    sb
        MB2P  nfet_01v8_lvt  0.75  1    nlp   ref   sb
        MA1N  nfet_01v8_lvt  0.75  1    nln   ref   sa
        MA2N  nfet_01v8_lvt  0.75  1    nrn   in    sa
        MB1N  nfet_01v8_lvt  0.75  1    nrn   ref   sb
        MB2N  nfet_01v8_lvt  0.75  1    nln   in    sb
        MCLP  nfet_01v8_lvt  0.75  0.5  dlp   vcn   nlp
        MCRP  nfet_01v8_lvt  0.75  0.5  outp  vcn   nrp
        MCLN  nfet_01v8_lvt  0.75  0.5  dln   vcn   nln
        MCRN  nfet_01v8_lvt  0.75  0.5  outn  vcn   nrn
        MCB1  nfet_01v8      0.75  4    vcn   vcn   vr1
        MCB2  nfet_01v8      0.75  4    vr1   vcn   sb
        MQLP  pfet_01v8_lvt  2     0.5  dlp   vcp   plp
        MQRP  pfet_01v8_lvt  2     0.5  outp  vcp   prp
        MQLN  pfet_01v8_lvt  2     0.5  dln   vcp   pln
        MQRN  pfet_01v8_lvt  2     0.5  outn  vcp   prn
        MPLP  pfet_01v8_lvt  2     1    plp   dlp   vdd
        MPRP  pfet_01v8_lvt  2     1    prp   dlp   vdd
        MPLN  pfet_01v8_lvt  2     1    pln   dln   vdd
        MPRN  pfet_01v8_lvt  2     1    prn   dln   vdd
        MPT   pfet_01v8_lvt  2     11   vx    vcp   vdd
        MPB   pfet_01v8_lvt  2     0.5  vcp   vcp   vx
        MPU   pfet_01v8_lvt  2     11   vcn   vcp   vdd
    }
}

# Rows from the bottom up, NMOS rows first. A token is one unit (MA1), k
# units in a run (MTA*6) or one device of k fingers of the unit that share
# their diffusion (MQL/13). D is a one-finger dummy of its neighbour's size
# with every terminal on the rail. A "|" splits a row into a left part,
# pushed to the left edge, and a right part, pushed to the right edge. A row
# without one, or the middle of three parts, is centred.
#
# Tails and bias diodes are interdigitated and pairs A and B are
# common-centroid over two rows. The cascodes match less closely, so each is
# one multi-finger device, which keeps the mirror nodes small. The signal
# rows of ota_diso sit at its left edge and the two halves of ota_sido at its
# two edges, next to their trunks.

array set rows {
    diso {
        {MCB1 MCB2 MCB3 MCB4}
        {D MTA/2 MTA/2 MTA/2 MTB MD MTB MTA/2 MTA/2 MTA/2 D}
        {D MTA/2 MTA/2 MTA/2 MD MTB MD MTA/2 MTA/2 MTA/2 D}
        {D MTA/2 MTA/2 MTA/2 MD MTB MD MTA/2 MTA/2 MTA/2 D}
        {D MTA/2 MTA/2 MTA/2 MD MN MTA/2 MTA/2 MTA/2 D}
        {D MB1/2 MB2/2 MB1/2 MA1 MA2 MB2/2 MB1/2 MB2/2 D |}
        {D MB2/2 MB1/2 MB2/2 MA2 MA1 MB1/2 MB2/2 MB1/2 D |}
        {MCL/4 MCR/4 |}
        {D MPL MPR MPR MPL D |}
        {MQL/26 |}
        {MQR/26 |}
        {MPT MPB/2 MPU}
    }
    sido {
        {D MTA/2 MTA/2 MTA/2 MD MTB MD MTA/2 MTA/2 MTA/2 D}
        {D MTA/2 MTA/2 MTA/2 MTB MD MTB MTA/2 MTA/2 MTA/2 D}
        {D MTA/2 MTA/2 MTA/2 MTB MD MTB MTA/2 MTA/2 MTA/2 D}
        {D MTA/2 MTA/2 MTA/2 MD MTB MN MD MTA/2 MTA/2 MTA/2 D}
        {D MB1P/2 MB2P/2 MB1P/2 MA1P MA2P MB2P/2 MB1P/2 MB2P/2 D | D MB1N/2 MB2N/2 MB1N/2 MA1N MA2N MB2N/2 MB1N/2 MB2N/2 D}
        {D MB2P/2 MB1P/2 MB2P/2 MA2P MA1P MB1P/2 MB2P/2 MB1P/2 D | D MB2N/2 MB1N/2 MB2N/2 MA2N MA1N MB1N/2 MB2N/2 MB1N/2 D}
        {MCLP/4 MCRP/4 | MCB1 MCB2 | MCRN/4 MCLN/4}
        {D MPLP MPRP D | D MPRN MPLN D}
        {MQLP/13 | MQLN/13}
        {MQRP/13 | MQRN/13}
        {MPT MPB MPU}
    }
}
