* wire loads on the inner nets of the ota copies in the booster-loop circuit of stability.sp
* The extracted core carries these, but the booster loop is built from the ota schematic, which has none.
* Each is the total wiring capacitance of the net in the extracted core (tools/wiring_caps.py on the netlist of
* signoff run signoff/core.toml), coupling to other nets included and taken to vss, rounded up.
XCWFN foldn vss cparasitic c=62f
XCWFP foldp vss cparasitic c=60f
XCWGN gaten vss cparasitic c=31f
XCWGP gatep vss cparasitic c=30f
XCWT tail vss cparasitic c=80f
XCWSN srcn vss cparasitic c=50f
XCWSP srcp vss cparasitic c=52f
