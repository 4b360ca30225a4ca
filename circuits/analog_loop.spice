* Analog loop: bias, OTA, adaptive follower and pass device
.include bias.spice
.include ota.spice
.include buffer.spice
.include pass_device.spice

.subckt analog_loop vin vss vreg vsense vref
xbias vin vss nbias bias
xota vin vss vref vsense amp mirror gate nbias ota
xbuf vin vss amp gate nbias buffer
xpass vin gate vreg pass_device

.ends analog_loop
