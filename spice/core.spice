.subckt core inp inn outp outn cmc cmfb vcm vctl vbp vbpc vbnc vbn p1 p1b p2 p2b vdd vss

XOTA inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss ota
XCMFB outp outn cmfb vcm vctl p1 p1b p2 p2b vdd vss cmfb

.ends
