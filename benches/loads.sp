* estimated wire loads of the macro's inner nets between blocks that are not drawn yet, kept out of
* the cells that LVS compares. the drawn core brings its own, so vtb and iout have none here
cwire_iosc xdut.iosc 0 15f
cwire_vpb xdut.vpb 0 20f
cwire_vpc xdut.vpc 0 20f
