* AMR sensor: sine and cosine Wheatstone bridges of 2 kOhm arms turning from start_deg at
* rotation_hz, each output drawn as its Thevenin equivalent behind 1 kOhm. The arms change
* that source resistance by 1 - x^2, under 0.1% at 30 mV, which is left out.
.subckt sensor supply sinp sinn cosp cosn deflection=0.0167 start_deg=0 rotation_hz=1k
bsinp sinp_open 0 v = 0.5*v(supply)*(1 + deflection*sin((start_deg + 360*rotation_hz*time)*pi/180))
bsinn sinn_open 0 v = 0.5*v(supply)*(1 - deflection*sin((start_deg + 360*rotation_hz*time)*pi/180))
bcosp cosp_open 0 v = 0.5*v(supply)*(1 + deflection*cos((start_deg + 360*rotation_hz*time)*pi/180))
bcosn cosn_open 0 v = 0.5*v(supply)*(1 - deflection*cos((start_deg + 360*rotation_hz*time)*pi/180))
rsinp sinp_open sinp 1k
rsinn sinn_open sinn 1k
rcosp cosp_open cosp 1k
rcosn cosn_open cosn 1k
.ends sensor
