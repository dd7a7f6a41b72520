# Draws the V-I conveyor ccii_vi, the conveyor without its Z outputs, with the drawing script of ccii.

set cell ccii_vi
set outdir [file join [pwd] build layout ccii_vi]

# FLOORPLAN
# The rows of ccii less the Z copies and mirrors. Each X device keeps its four units and a
# dummy at each end, so its neighbourhood is that of the X device in ccii.
set groups {
    {nmos vss {
        {dummy XMRB1 XMRB1 XMRB1 XMRB1 dummy}
        EXTRA
        {dummy XMXNC XMXNC XMXNC XMXNC dummy}
        {dummy XMXN XMXN XMXN XMXN dummy}
        RESISTORS
        {XMB1 XMB2 XMB2 XMB1}
        {XMBC1a XMBC2a XMAN XMFN XMBC2b XMBC1b}
        {XMN1 XMN2 XMN2 XMN1 XMN2 XMN1 XMN1 XMN2}
    }}
    capacitors
    {pmos tp {
        {XMP1 XMP2 XMP2 XMP1}
    }}
    {pmos vdd {
        {XMTC1a XMTC2a XMAP XMFP XMTC2b XMTC1b}
        {XMT1a XMT2a XMTD XMT2b XMT1b}
        {dummy XMXP XMXP XMXP XMXP dummy}
        {dummy XMXPC XMXPC XMXPC XMXPC dummy}
        EXTRA
        {dummy XMRA1 XMRA1 XMRA1 XMRA1 dummy}
        {XMRA2 XMRA2 XMRA2 XMRA2 XMRA2}
    }}
}

source [file join [pwd] layout ccii.tcl]
