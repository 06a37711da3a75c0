# A corner of the kit without the vddio parameter that the pads need
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_without_vddio"
process = "tt"
vdd = 1.2
temp = 25
