* no_devices, extracted by Magic
.subckt no_devices drain1 iref vss
Cw0 drain1 iref 2.5228e-16
.ends no_devices
