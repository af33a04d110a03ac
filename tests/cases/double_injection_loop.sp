* Two-pole test loop for the double injection
* A transconductor of 1 mS drives node a, loaded by 10 kOhm and 10 pF, and
* takes its input from node b, loaded by 50 kOhm and 20 pF. Closed, the loop
* gain is 1 mS times the two loads in parallel. The test adds the control
* steps of injection_steps and reads what they write.
.subckt test_loop a
g1 a 0 probe_sense 0 1m
ra a 0 10k
ca a 0 10p
rb probe_sense 0 50k
cb probe_sense 0 20p
vprobe probe_sense a dc 0 ac 1
iprobe 0 probe_sense dc 0 ac 0
.ends
x1 n test_loop
