* Hierarchy above the blocks of the noise-split deck
.subckt ip sum neg
XVCM sum vcmgen
XBQ sum neg filter
.ends

.subckt filter sum neg
XC0 sum cccf0
XPD sum neg pdmirror
.ends
