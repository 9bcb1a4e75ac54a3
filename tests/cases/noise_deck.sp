noise grouping case: the channel's leaves cut down to a few devices each, never simulated
.include noise_cells.spice

xplate pa pb pc pd hall plate noisy=1
vhb pb pbi dc 0 ac 1
rrst rst_src rst 100
xctrl vdda 0 vddd c h_c ctrl
xdut vdda 0 iref pa pb pc pd outp outn h_c analog
cloadp outp 0 10p

.control
noise v(outp,outn) vhb lin 1 1k 1k 1
.endc
.end
