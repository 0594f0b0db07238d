* replica of the bias block's start-up device, biased by meas/kick.ctl after the run
Vgkick gkick 0 dc 0
Vdkick dkick 0 dc 0
XMkick dkick gkick 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
