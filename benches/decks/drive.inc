* Driving stage for small-signal runs
* Its DC level follows vcm exactly, while its signal is referred to ground,
* as from a driver that takes only its bias from the vcm pin.
evcm drive_sense 0 vcm 0 1
rdrive drive_sense drive 1g noisy=0
cdrive drive 0 1
