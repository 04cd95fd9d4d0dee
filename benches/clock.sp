* ENCODER CLOCK OF EACH MODE
* 500 and 250 times the rotation rate of the specification. The clock is most of the
* encoder's current, which must fit the supply budget of each mode.
.param clock_hz={fast > 0.5 ? 50meg : 2.5meg}
