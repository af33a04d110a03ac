* Leoc conveyor X-Y offset with its resistor
* The mid-range code is used, since a mismatch run cannot search for its own
.param code=16
.include $ROOT/benches/decks/block.inc
vy y vcm 0
vz z vcm 0

.control
set num_threads=1
op
let offset = 1000 * (v(x) - v(y))
echo "offset_mv = $&offset"
.endc
.end
