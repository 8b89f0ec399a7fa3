* trip point of a sweep that starts past the level
r1 a 0 1k
v1 a 0 1
.control
op
compose trip_x values 0 1 2 3
compose trip_y values 1 1 0 1
let trip_level = 0.5
let trip_edge = 1
source benches/trip.ngc
.endc
.end
