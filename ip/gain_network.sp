* With sump on the amplifier inn the stage inverts: v(outp) - v(outn) = -10 x (v(bridge+) - v(bridge-)) from a 1 kOhm source.
.subckt gain_network inp inn outp outn sump sumn vss

* INPUT RESISTORS
xrinp inp sump vss rppd w=2u l=68.4u b=0 $ 9 kOhm, 10 kOhm with the bridge arm
xrinn inn sumn vss rppd w=2u l=68.4u b=0 $ 9 kOhm, 10 kOhm with the bridge arm

* FEEDBACK RESISTORS
xrfp sump outp vss rppd w=2u l=763u b=0 $ 100 kOhm for a gain of 10
xrfn sumn outn vss rppd w=2u l=763u b=0 $ 100 kOhm for a gain of 10

.ends gain_network
