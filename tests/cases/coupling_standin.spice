* coupling_standin.spice : ldo_fvf stand-in with a known capacitive path into FB
* VOUT is held at 1.2 V; 1 pF from VIN into FB against 1 MOhm to VSS.
.subckt ldo_fvf_standin_ea vin vss
ramp   amp vss 1meg
.ends ldo_fvf_standin_ea
.subckt ldo_fvf vin vss vref vout sense fast
vhold  vout vss 1.2
cpath  vin fb 1p
rfb    fb vss 1meg
rgate  gate vss 1meg
xea    vin vss ldo_fvf_standin_ea
.ends ldo_fvf
