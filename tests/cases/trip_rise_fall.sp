* trip point of a pulse with a known rise and fall
* The output is 0 V, rises linearly to 2 V between x = 1 and 2, and falls back
* between x = 3 and 5. Level 0.5 V: rising at x = 1.25, falling at x = 4.5.
r1 a 0 1k
v1 a 0 1
.control
op
compose trip_x values 0 1 2 3 5 6
compose trip_y values 0 0 2 2 0 0
let trip_level = 0.5
let trip_edge = 1
source benches/trip.ngc
let rise_at = trip_at
let trip_edge = -1
let trip_x = trip_x[2, 5]
let trip_y = trip_y[2, 5]
source benches/trip.ngc
let fall_at = trip_at
print rise_at fall_at
.endc
.end
