* estimated wire loads of the macro's inner nets, kept out of the cells that LVS compares
cwire_vtb xdut.vtb 0 5f
cwire_iout xdut.iout 0 10f
cwire_iosc xdut.iosc 0 15f
cwire_vpb xdut.vpb 0 20f
cwire_vpc xdut.vpc 0 20f
