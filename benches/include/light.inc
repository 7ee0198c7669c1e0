* bench light on the photodiode, v(light) in nA
* A lit exposure ends once the photodiode has fallen v(stop) below vdd, as an exposure
* control would, so a full-scale row lands on the same photodiode swing at every corner.
bphoto pd vss i = 1n * v(light) * 0.5 * (1 + tanh((v(pd) - v(vdd) + v(stop)) / 2m))
rlight light 0 1g
rstop stop 0 1g
