.subckt core inp inn outp outn cmc cmfb vcm vctl vbp vbpc vbnc vbn p1 p1b p2 p2b vdd vss

XOTA inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss ota
XCMFB outp outn cmfb vcm vctl p1 p1b p2 p2b vdd vss cmfb

* wire loads
XCP1 inp vss cparasitic c=5f
XCP2 inn vss cparasitic c=5f
XCP3 outp vss cparasitic c=10f
XCP4 outn vss cparasitic c=10f
XCP5 cmc vss cparasitic c=5f

.ends
