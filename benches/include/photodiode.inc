* bench photodiode, the 3 x 3 um n+/psub junction of 8.64 fF at its reset bias
* The kit diode is given 10.51 um2 of area with the 12 um perimeter of a 3 um square, because
* 9 um2 gives only 7.46 fF at the 1.8 V reset bias of typical and reaches 8.64 fF near 1 V.
xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=10.51 perim=12
