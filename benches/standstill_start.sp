* Written by benches/standstill_nodeset.py from the operating points at rest at tt and ss_cold.

* BIAS
.nodeset v(xdut.xanalog.iamp_c)={(vdd < 1.17 ? (fast > 0.5 ? 0.368 : 0.295) : (fast > 0.5 ? 0.346 : 0.246))*vdd}
.nodeset v(xdut.xanalog.iamp_s)={(vdd < 1.17 ? (fast > 0.5 ? 0.368 : 0.295) : (fast > 0.5 ? 0.346 : 0.246))*vdd}
.nodeset v(xdut.xanalog.icas1)={(fast > 0.5 ? 0.691 : 0.697)*vdd}
.nodeset v(xdut.xanalog.icas2)={(vdd < 1.17 ? (fast > 0.5 ? 0.695 : 0.702) : (fast > 0.5 ? 0.694 : 0.700))*vdd}
.nodeset v(xdut.xanalog.icas3)={(vdd < 1.17 ? (fast > 0.5 ? 0.702 : 0.709) : (fast > 0.5 ? 0.699 : 0.705))*vdd}
.nodeset v(xdut.xanalog.icas4)={(vdd < 1.17 ? (fast > 0.5 ? 0.709 : 0.716) : (fast > 0.5 ? 0.704 : 0.711))*vdd}
.nodeset v(xdut.xanalog.icas5)={(vdd < 1.17 ? (fast > 0.5 ? 0.716 : 0.723) : (fast > 0.5 ? 0.709 : 0.717))*vdd}
.nodeset v(xdut.xanalog.icas6)={(vdd < 1.17 ? (fast > 0.5 ? 0.723 : 0.730) : (fast > 0.5 ? 0.715 : 0.723))*vdd}
.nodeset v(xdut.xanalog.icas7)={(vdd < 1.17 ? (fast > 0.5 ? 0.729 : 0.737) : (fast > 0.5 ? 0.720 : 0.728))*vdd}
.nodeset v(xdut.xanalog.icas_c)={(vdd < 1.17 ? (fast > 0.5 ? 0.799 : 0.810) : (fast > 0.5 ? 0.768 : 0.796))*vdd}
.nodeset v(xdut.xanalog.icas_m)={(vdd < 1.17 ? (fast > 0.5 ? 0.736 : 0.743) : (fast > 0.5 ? 0.725 : 0.734))*vdd}
.nodeset v(xdut.xanalog.icas_s)={(vdd < 1.17 ? (fast > 0.5 ? 0.690 : 0.696) : (fast > 0.5 ? 0.691 : 0.696))*vdd}
.nodeset v(xdut.xanalog.icmp1)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp2)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp3)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp4)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp5)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp6)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp7)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp_c)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp_m)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.icmp_s)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.259) : (fast > 0.5 ? 0.281 : 0.204))*vdd}
.nodeset v(xdut.xanalog.ifold)={(vdd < 1.17 ? (fast > 0.5 ? 0.286 : 0.242) : (fast > 0.5 ? 0.233 : 0.175))*vdd}
.nodeset v(xdut.xanalog.imon)={(vdd < 1.17 ? (fast > 0.5 ? 0.341 : 0.283) : (fast > 0.5 ? 0.300 : 0.222))*vdd}
.nodeset v(xdut.xanalog.xbias.fastb)={(fast > 0.5 ? 0 : 1)*vdd}
.nodeset v(xdut.xanalog.xbias.fastc)={(fast > 0.5 ? 1 : 0)*vdd}
.nodeset v(xdut.xanalog.xbias.kick)={(vdd < 1.17 ? 0.023 : 0)*vdd}
.nodeset v(xdut.xanalog.xbias.ngate)={(vdd < 1.17 ? 0.256 : 0.197)*vdd}
.nodeset v(xdut.xanalog.xbias.nr1)={(vdd < 1.17 ? 0.029 : 0.038)*vdd}
.nodeset v(xdut.xanalog.xbias.nr2)={(vdd < 1.17 ? 0 : 0.026)*vdd}
.nodeset v(xdut.xanalog.xbias.nr3)=0
.nodeset v(xdut.xanalog.xbias.nres)={(vdd < 1.17 ? 0.039 : 0.051)*vdd}
.nodeset v(xdut.xanalog.xbias.pgate)={(vdd < 1.17 ? 0.534 : 0.583)*vdd}
.nodeset v(xdut.xanalog.xbias.pull)={(vdd < 1.17 ? 0.842 : 0.815)*vdd}
.nodeset v(xdut.xanalog.xbias.xo1.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.508 : 1) : (fast > 0.5 ? 0.455 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo10.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo11.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo12.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo13.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo14.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.697 : 1) : (fast > 0.5 ? 0.700 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo15.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.702 : 1) : (fast > 0.5 ? 0.703 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo16.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.708 : 1) : (fast > 0.5 ? 0.707 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo17.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.715 : 1) : (fast > 0.5 ? 0.712 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo18.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.722 : 1) : (fast > 0.5 ? 0.717 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo19.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.728 : 1) : (fast > 0.5 ? 0.722 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo2.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.508 : 1) : (fast > 0.5 ? 0.455 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo20.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.735 : 1) : (fast > 0.5 ? 0.728 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo21.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.696 : 1) : (fast > 0.5 ? 0.699 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo22.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.803 : 1) : (fast > 0.5 ? 0.775 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo23.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.741 : 1) : (fast > 0.5 ? 0.733 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo24.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.453 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo3.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.506 : 1) : (fast > 0.5 ? 0.451 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo4.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo5.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo6.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo7.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo8.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}
.nodeset v(xdut.xanalog.xbias.xo9.switched)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 1) : (fast > 0.5 ? 0.452 : 1))*vdd}

* CHANNEL AMPLIFIERS
.nodeset v(xdut.xanalog.xamp_c.cmbalance)={(vdd < 1.17 ? (fast > 0.5 ? 0.531 : 0.616) : (fast > 0.5 ? 0.567 : 0.675))*vdd}
.nodeset v(xdut.xanalog.xamp_c.cmfb)={(vdd < 1.17 ? (fast > 0.5 ? 0.528 : 0.579) : (fast > 0.5 ? 0.582 : 0.646))*vdd}
.nodeset v(xdut.xanalog.xamp_c.cmtail)={(vdd < 1.17 ? (fast > 0.5 ? 0.160 : 0.216) : (fast > 0.5 ? 0.205 : 0.277))*vdd}
.nodeset v(xdut.xanalog.xamp_c.foldn)={(vdd < 1.17 ? (fast > 0.5 ? 0.842 : 0.906) : (fast > 0.5 ? 0.785 : 0.873))*vdd}
.nodeset v(xdut.xanalog.xamp_c.foldp)={(vdd < 1.17 ? (fast > 0.5 ? 0.841 : 0.905) : (fast > 0.5 ? 0.785 : 0.872))*vdd}
.nodeset v(xdut.xanalog.xamp_c.ncas)={(vdd < 1.17 ? (fast > 0.5 ? 0.423 : 0.328) : (fast > 0.5 ? 0.430 : 0.298))*vdd}
.nodeset v(xdut.xanalog.xamp_c.ncassource)={(vdd < 1.17 ? (fast > 0.5 ? 0.840 : 0.906) : (fast > 0.5 ? 0.785 : 0.875))*vdd}
.nodeset v(xdut.xanalog.xamp_c.ncasstack)={(vdd < 1.17 ? (fast > 0.5 ? 0.113 : 0.062) : (fast > 0.5 ? 0.174 : 0.100))*vdd}
.nodeset v(xdut.xanalog.xamp_c.pcas)={(vdd < 1.17 ? (fast > 0.5 ? 0.402 : 0.520) : (fast > 0.5 ? 0.400 : 0.559))*vdd}
.nodeset v(xdut.xanalog.xamp_c.pcasstack)={(vdd < 1.17 ? (fast > 0.5 ? 0.840 : 0.906) : (fast > 0.5 ? 0.785 : 0.876))*vdd}
.nodeset v(xdut.xanalog.xamp_c.pgate)={(vdd < 1.17 ? (fast > 0.5 ? 0.518 : 0.590) : (fast > 0.5 ? 0.560 : 0.653))*vdd}
.nodeset v(xdut.xanalog.xamp_c.prefcas)={(vdd < 1.17 ? (fast > 0.5 ? 0.843 : 0.906) : (fast > 0.5 ? 0.788 : 0.874))*vdd}
.nodeset v(xdut.xanalog.xamp_c.prefsink)={(vdd < 1.17 ? (fast > 0.5 ? 0.136 : 0.089) : (fast > 0.5 ? 0.197 : 0.129))*vdd}
.nodeset v(xdut.xanalog.xamp_c.sense)={(vdd < 1.17 ? (fast > 0.5 ? 0.503 : 0.530) : (fast > 0.5 ? 0.489 : 0.524))*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkgate)={(vdd < 1.17 ? (fast > 0.5 ? 0.303 : 0.245) : (fast > 0.5 ? 0.271 : 0.194))*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkn)={(vdd < 1.17 ? (fast > 0.5 ? 0.123 : 0.079) : (fast > 0.5 ? 0.185 : 0.119))*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkp)={(vdd < 1.17 ? (fast > 0.5 ? 0.121 : 0.076) : (fast > 0.5 ? 0.183 : 0.117))*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkref)={(vdd < 1.17 ? (fast > 0.5 ? 0.130 : 0.081) : (fast > 0.5 ? 0.187 : 0.117))*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinksrccas)={(vdd < 1.17 ? (fast > 0.5 ? 0.842 : 0.905) : (fast > 0.5 ? 0.786 : 0.873))*vdd}
.nodeset v(xdut.xanalog.xamp_c.stagen)={(vdd < 1.17 ? (fast > 0.5 ? 0.482 : 0.722) : (fast > 0.5 ? 0.507 : 0.672))*vdd}
.nodeset v(xdut.xanalog.xamp_c.stagep)={(vdd < 1.17 ? (fast > 0.5 ? 0.420 : 0.492) : (fast > 0.5 ? 0.447 : 0.547))*vdd}
.nodeset v(xdut.xanalog.xamp_c.tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.260 : 0.294) : (fast > 0.5 ? 0.310 : 0.353))*vdd}
.nodeset v(xdut.xanalog.xamp_c.xccn.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.482 : 0.722) : (fast > 0.5 ? 0.507 : 0.672))*vdd}
.nodeset v(xdut.xanalog.xamp_c.xccp.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.420 : 0.492) : (fast > 0.5 ? 0.447 : 0.547))*vdd}
.nodeset v(xdut.xanalog.xamp_c.xcsensen.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.370 : 0.398) : (fast > 0.5 ? 0.364 : 0.399))*vdd}
.nodeset v(xdut.xanalog.xamp_c.xcsensep.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.635 : 0.662) : (fast > 0.5 ? 0.614 : 0.648))*vdd}
.nodeset v(xdut.xanalog.xamp_c.zeron)={(vdd < 1.17 ? (fast > 0.5 ? 0.482 : 0.722) : (fast > 0.5 ? 0.507 : 0.672))*vdd}
.nodeset v(xdut.xanalog.xamp_c.zerop)={(vdd < 1.17 ? (fast > 0.5 ? 0.420 : 0.492) : (fast > 0.5 ? 0.447 : 0.547))*vdd}
.nodeset v(xdut.xanalog.xamp_s.cmbalance)={(vdd < 1.17 ? (fast > 0.5 ? 0.531 : 0.616) : (fast > 0.5 ? 0.567 : 0.675))*vdd}
.nodeset v(xdut.xanalog.xamp_s.cmfb)={(vdd < 1.17 ? (fast > 0.5 ? 0.528 : 0.579) : (fast > 0.5 ? 0.582 : 0.646))*vdd}
.nodeset v(xdut.xanalog.xamp_s.cmtail)={(vdd < 1.17 ? (fast > 0.5 ? 0.160 : 0.216) : (fast > 0.5 ? 0.205 : 0.277))*vdd}
.nodeset v(xdut.xanalog.xamp_s.foldn)={(vdd < 1.17 ? (fast > 0.5 ? 0.841 : 0.905) : (fast > 0.5 ? 0.785 : 0.873))*vdd}
.nodeset v(xdut.xanalog.xamp_s.foldp)={(vdd < 1.17 ? (fast > 0.5 ? 0.841 : 0.905) : (fast > 0.5 ? 0.785 : 0.873))*vdd}
.nodeset v(xdut.xanalog.xamp_s.ncas)={(vdd < 1.17 ? (fast > 0.5 ? 0.423 : 0.328) : (fast > 0.5 ? 0.430 : 0.298))*vdd}
.nodeset v(xdut.xanalog.xamp_s.ncassource)={(vdd < 1.17 ? (fast > 0.5 ? 0.840 : 0.906) : (fast > 0.5 ? 0.785 : 0.875))*vdd}
.nodeset v(xdut.xanalog.xamp_s.ncasstack)={(vdd < 1.17 ? (fast > 0.5 ? 0.113 : 0.062) : (fast > 0.5 ? 0.174 : 0.100))*vdd}
.nodeset v(xdut.xanalog.xamp_s.pcas)={(vdd < 1.17 ? (fast > 0.5 ? 0.402 : 0.520) : (fast > 0.5 ? 0.400 : 0.559))*vdd}
.nodeset v(xdut.xanalog.xamp_s.pcasstack)={(vdd < 1.17 ? (fast > 0.5 ? 0.840 : 0.906) : (fast > 0.5 ? 0.785 : 0.876))*vdd}
.nodeset v(xdut.xanalog.xamp_s.pgate)={(vdd < 1.17 ? (fast > 0.5 ? 0.518 : 0.590) : (fast > 0.5 ? 0.560 : 0.653))*vdd}
.nodeset v(xdut.xanalog.xamp_s.prefcas)={(vdd < 1.17 ? (fast > 0.5 ? 0.843 : 0.906) : (fast > 0.5 ? 0.788 : 0.874))*vdd}
.nodeset v(xdut.xanalog.xamp_s.prefsink)={(vdd < 1.17 ? (fast > 0.5 ? 0.136 : 0.089) : (fast > 0.5 ? 0.197 : 0.129))*vdd}
.nodeset v(xdut.xanalog.xamp_s.sense)={(vdd < 1.17 ? (fast > 0.5 ? 0.503 : 0.529) : (fast > 0.5 ? 0.489 : 0.524))*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkgate)={(vdd < 1.17 ? (fast > 0.5 ? 0.303 : 0.245) : (fast > 0.5 ? 0.271 : 0.194))*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkn)={(vdd < 1.17 ? (fast > 0.5 ? 0.122 : 0.076) : (fast > 0.5 ? 0.183 : 0.117))*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkp)={(vdd < 1.17 ? (fast > 0.5 ? 0.122 : 0.077) : (fast > 0.5 ? 0.184 : 0.118))*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkref)={(vdd < 1.17 ? (fast > 0.5 ? 0.130 : 0.081) : (fast > 0.5 ? 0.187 : 0.117))*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinksrccas)={(vdd < 1.17 ? (fast > 0.5 ? 0.842 : 0.905) : (fast > 0.5 ? 0.786 : 0.873))*vdd}
.nodeset v(xdut.xanalog.xamp_s.stagen)={(vdd < 1.17 ? (fast > 0.5 ? 0.435 : 0.514) : (fast > 0.5 ? 0.463 : 0.570))*vdd}
.nodeset v(xdut.xanalog.xamp_s.stagep)={(vdd < 1.17 ? (fast > 0.5 ? 0.462 : 0.569) : (fast > 0.5 ? 0.488 : 0.621))*vdd}
.nodeset v(xdut.xanalog.xamp_s.tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.260 : 0.294) : (fast > 0.5 ? 0.310 : 0.353))*vdd}
.nodeset v(xdut.xanalog.xamp_s.xccn.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.435 : 0.514) : (fast > 0.5 ? 0.463 : 0.570))*vdd}
.nodeset v(xdut.xanalog.xamp_s.xccp.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.462 : 0.569) : (fast > 0.5 ? 0.488 : 0.621))*vdd}
.nodeset v(xdut.xanalog.xamp_s.xcsensen.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 0.534) : (fast > 0.5 ? 0.493 : 0.528))*vdd}
.nodeset v(xdut.xanalog.xamp_s.xcsensep.1)={(vdd < 1.17 ? (fast > 0.5 ? 0.498 : 0.525) : (fast > 0.5 ? 0.485 : 0.519))*vdd}
.nodeset v(xdut.xanalog.xamp_s.zeron)={(vdd < 1.17 ? (fast > 0.5 ? 0.435 : 0.514) : (fast > 0.5 ? 0.463 : 0.570))*vdd}
.nodeset v(xdut.xanalog.xamp_s.zerop)={(vdd < 1.17 ? (fast > 0.5 ? 0.462 : 0.569) : (fast > 0.5 ? 0.488 : 0.621))*vdd}

* SIGNAL PATH
.nodeset v(xdut.xanalog.an)={(vdd < 1.17 ? (fast > 0.5 ? 0.498 : 0.525) : (fast > 0.5 ? 0.485 : 0.519))*vdd}
.nodeset v(xdut.xanalog.ap)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 0.533) : (fast > 0.5 ? 0.493 : 0.528))*vdd}
.nodeset v(xdut.xanalog.bn)={(vdd < 1.17 ? (fast > 0.5 ? 0.371 : 0.398) : (fast > 0.5 ? 0.364 : 0.399))*vdd}
.nodeset v(xdut.xanalog.bp)={(vdd < 1.17 ? (fast > 0.5 ? 0.635 : 0.661) : (fast > 0.5 ? 0.614 : 0.648))*vdd}
.nodeset v(xdut.xanalog.c_raw)={vdd}
.nodeset v(xdut.xanalog.cn)={(vdd < 1.17 ? (fast > 0.5 ? 0.370 : 0.398) : (fast > 0.5 ? 0.364 : 0.399))*vdd}
.nodeset v(xdut.xanalog.cn_in)={(vdd < 1.17 ? (fast > 0.5 ? 0.370 : 0.397) : (fast > 0.5 ? 0.364 : 0.399))*vdd}
.nodeset v(xdut.xanalog.cp)={(vdd < 1.17 ? (fast > 0.5 ? 0.635 : 0.662) : (fast > 0.5 ? 0.614 : 0.648))*vdd}
.nodeset v(xdut.xanalog.cp_in)={(vdd < 1.17 ? (fast > 0.5 ? 0.635 : 0.662) : (fast > 0.5 ? 0.614 : 0.648))*vdd}
.nodeset v(xdut.xanalog.f1n)={(vdd < 1.17 ? (fast > 0.5 ? 0.499 : 0.525) : (fast > 0.5 ? 0.485 : 0.520))*vdd}
.nodeset v(xdut.xanalog.f1p)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 0.533) : (fast > 0.5 ? 0.493 : 0.528))*vdd}
.nodeset v(xdut.xanalog.f2n)={(vdd < 1.17 ? (fast > 0.5 ? 0.371 : 0.398) : (fast > 0.5 ? 0.365 : 0.399))*vdd}
.nodeset v(xdut.xanalog.f2p)={(vdd < 1.17 ? (fast > 0.5 ? 0.635 : 0.661) : (fast > 0.5 ? 0.614 : 0.648))*vdd}
.nodeset v(xdut.xanalog.m_raw)=0
.nodeset v(xdut.xanalog.mn)={(vdd < 1.17 ? (fast > 0.5 ? 0.567 : 0.593) : (fast > 0.5 ? 0.549 : 0.584))*vdd}
.nodeset v(xdut.xanalog.mn_in)={(vdd < 1.17 ? (fast > 0.5 ? 0.567 : 0.593) : (fast > 0.5 ? 0.549 : 0.584))*vdd}
.nodeset v(xdut.xanalog.mp)={(vdd < 1.17 ? (fast > 0.5 ? 0.439 : 0.466) : (fast > 0.5 ? 0.429 : 0.463))*vdd}
.nodeset v(xdut.xanalog.mp_in)={(vdd < 1.17 ? (fast > 0.5 ? 0.439 : 0.466) : (fast > 0.5 ? 0.429 : 0.463))*vdd}
.nodeset v(xdut.xanalog.s_raw)=0
.nodeset v(xdut.xanalog.sn)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 0.534) : (fast > 0.5 ? 0.493 : 0.528))*vdd}
.nodeset v(xdut.xanalog.sn_in)={(vdd < 1.17 ? (fast > 0.5 ? 0.507 : 0.534) : (fast > 0.5 ? 0.493 : 0.528))*vdd}
.nodeset v(xdut.xanalog.sp)={(vdd < 1.17 ? (fast > 0.5 ? 0.498 : 0.525) : (fast > 0.5 ? 0.485 : 0.519))*vdd}
.nodeset v(xdut.xanalog.sp_in)={(vdd < 1.17 ? (fast > 0.5 ? 0.498 : 0.525) : (fast > 0.5 ? 0.485 : 0.519))*vdd}
.nodeset v(xdut.xanalog.sum_cn)={(vdd < 1.17 ? (fast > 0.5 ? 0.500 : 0.503) : (fast > 0.5 ? 0.499 : 0.502))*vdd}
.nodeset v(xdut.xanalog.sum_cp)={(vdd < 1.17 ? (fast > 0.5 ? 0.500 : 0.503) : (fast > 0.5 ? 0.499 : 0.502))*vdd}
.nodeset v(xdut.xanalog.sum_sn)={(vdd < 1.17 ? (fast > 0.5 ? 0.500 : 0.503) : (fast > 0.5 ? 0.499 : 0.502))*vdd}
.nodeset v(xdut.xanalog.sum_sp)={(vdd < 1.17 ? (fast > 0.5 ? 0.500 : 0.503) : (fast > 0.5 ? 0.499 : 0.502))*vdd}

* OCTANT COMPARATORS
.nodeset v(xdut.c)={vdd}
.nodeset v(xdut.m)=0
.nodeset v(xdut.s)=0
.nodeset v(xdut.xanalog.xcmp_c.common)={(vdd < 1.17 ? (fast > 0.5 ? 0.513 : 0.582) : (fast > 0.5 ? 0.555 : 0.644))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.drain_down)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.699 : 0.736) : (fast > 0.5 ? 0.707 : 0.780))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.427 : 0.491) : (fast > 0.5 ? 0.444 : 0.544))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.drain_up)={(vdd < 1.17 ? 0.845 : (fast > 0.5 ? 0.931 : 0.923))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.hys_bar)=0
.nodeset v(xdut.xanalog.xcmp_c.hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.446 : 0.537) : (fast > 0.5 ? 0.465 : 0.585))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.hys_true)={vdd}
.nodeset v(xdut.xanalog.xcmp_c.load_n)={vdd}
.nodeset v(xdut.xanalog.xcmp_c.load_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.448 : 0.539) : (fast > 0.5 ? 0.467 : 0.587))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.mirror)={(vdd < 1.17 ? (fast > 0.5 ? 0.460 : 0.364) : (fast > 0.5 ? 0.446 : 0.317))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.532 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcmp_c.stage)=0
.nodeset v(xdut.xanalog.xcmp_c.tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.398 : 0.453) : (fast > 0.5 ? 0.428 : 0.510))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.common)={(vdd < 1.17 ? (fast > 0.5 ? 0.515 : 0.584) : (fast > 0.5 ? 0.558 : 0.646))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.drain_down)={(vdd < 1.17 ? 0.845 : (fast > 0.5 ? 0.928 : 0.920))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.392 : 0.435) : (fast > 0.5 ? 0.430 : 0.497))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.529 : 0.562) : (fast > 0.5 ? 0.576 : 0.618))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcmp_m.hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.449 : 0.539) : (fast > 0.5 ? 0.468 : 0.588))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.hys_true)=0
.nodeset v(xdut.xanalog.xcmp_m.load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.451 : 0.541) : (fast > 0.5 ? 0.470 : 0.589))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.load_p)={vdd}
.nodeset v(xdut.xanalog.xcmp_m.mirror)={(vdd < 1.17 ? 0.065 : 0)*vdd}
.nodeset v(xdut.xanalog.xcmp_m.second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.532 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcmp_m.stage)={vdd}
.nodeset v(xdut.xanalog.xcmp_m.tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.341 : 0.392) : (fast > 0.5 ? 0.389 : 0.454))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.common)={(vdd < 1.17 ? (fast > 0.5 ? 0.547 : 0.604) : (fast > 0.5 ? 0.600 : 0.673))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.drain_down)={(vdd < 1.17 ? (fast > 0.5 ? 0.841 : 0.843) : (fast > 0.5 ? 0.872 : 0.885))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.369 : 0.407) : (fast > 0.5 ? 0.435 : 0.481))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.392 : 0.426) : (fast > 0.5 ? 0.460 : 0.500))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcmp_s.hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.490 : 0.564) : (fast > 0.5 ? 0.526 : 0.623))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.hys_true)=0
.nodeset v(xdut.xanalog.xcmp_s.load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.493 : 0.567) : (fast > 0.5 ? 0.529 : 0.625))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.load_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.953 : 0.967) : (fast > 0.5 ? 0.929 : 0.949))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.mirror)={(vdd < 1.17 ? (fast > 0.5 ? 0.068 : 0.067) : (fast > 0.5 ? 0.046 : 0.036))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.566) : (fast > 0.5 ? 0.530 : 0.627))*vdd}
.nodeset v(xdut.xanalog.xcmp_s.stage)={vdd}
.nodeset v(xdut.xanalog.xcmp_s.tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.300 : 0.349) : (fast > 0.5 ? 0.358 : 0.420))*vdd}

* FOLD AND LOCKOUT
.nodeset v(xdut.xanalog.xfold.cb)=0
.nodeset v(xdut.xanalog.xfold.cd)={vdd}
.nodeset v(xdut.xanalog.xfold.mb)={vdd}
.nodeset v(xdut.xanalog.xfold.md)=0
.nodeset v(xdut.xanalog.xfold.pcharge)={(vdd < 1.17 ? (fast > 0.5 ? 0.547 : 0.609) : (fast > 0.5 ? 0.579 : 0.664))*vdd}
.nodeset v(xdut.xanalog.xfold.sb)={vdd}
.nodeset v(xdut.xanalog.xfold.sd)=0
.nodeset v(xdut.xanalog.xfold.xbuf_c.net1)=0
.nodeset v(xdut.xanalog.xfold.xbuf_m.net1)={vdd}
.nodeset v(xdut.xanalog.xfold.xbuf_s.net1)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.delayed)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.delayed_b)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.nsrc)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.open)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.psrc)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.ramp)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xcram.1)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.db)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.gate_b)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.gate_bb)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.net4)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.net7)={(vdd < 1.17 ? 0.766 : 0.858)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.net8)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.net9)={(vdd < 1.17 ? 0 : 0.038)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.qint)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.qint_b)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xopen.net1)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xopen.net3)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xopen.net5)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xopen.net6)={(vdd < 1.17 ? 0.098 : 0.158)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.delayed)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.delayed_b)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.nsrc)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.open)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.psrc)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.ramp)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xcram.1)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.db)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.gate_b)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.gate_bb)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.net4)={(vdd < 1.17 ? 0.098 : 0.158)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.net7)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.net8)={(vdd < 1.17 ? 0.082 : 0.960)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.net9)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.qint)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.qint_b)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xopen.net1)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.xopen.net3)={(vdd < 1.17 ? 0.766 : 0.858)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xopen.net5)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xopen.net6)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.delayed)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.delayed_b)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.nsrc)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.open)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.psrc)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.ramp)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xcram.1)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.db)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.gate_b)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.gate_bb)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.net4)={(vdd < 1.17 ? 0.098 : 0.158)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.net7)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.net8)={(vdd < 1.17 ? 0.082 : 0.960)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.net9)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.qint)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.qint_b)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xopen.net1)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.xopen.net3)={(vdd < 1.17 ? 0.766 : 0.858)*vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xopen.net5)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xopen.net6)={vdd}

* CORE
.nodeset v(xdut.xanalog.xcore.a1)={(vdd < 1.17 ? (fast > 0.5 ? 0.495 : 0.521) : (fast > 0.5 ? 0.482 : 0.516))*vdd}
.nodeset v(xdut.xanalog.xcore.a2)={(vdd < 1.17 ? (fast > 0.5 ? 0.484 : 0.511) : (fast > 0.5 ? 0.472 : 0.507))*vdd}
.nodeset v(xdut.xanalog.xcore.a3)={(vdd < 1.17 ? (fast > 0.5 ? 0.475 : 0.502) : (fast > 0.5 ? 0.463 : 0.498))*vdd}
.nodeset v(xdut.xanalog.xcore.a4)={(vdd < 1.17 ? (fast > 0.5 ? 0.467 : 0.494) : (fast > 0.5 ? 0.456 : 0.490))*vdd}
.nodeset v(xdut.xanalog.xcore.a5)={(vdd < 1.17 ? (fast > 0.5 ? 0.459 : 0.486) : (fast > 0.5 ? 0.448 : 0.483))*vdd}
.nodeset v(xdut.xanalog.xcore.a6)={(vdd < 1.17 ? (fast > 0.5 ? 0.452 : 0.479) : (fast > 0.5 ? 0.442 : 0.476))*vdd}
.nodeset v(xdut.xanalog.xcore.a7)={(vdd < 1.17 ? (fast > 0.5 ? 0.445 : 0.472) : (fast > 0.5 ? 0.435 : 0.470))*vdd}
.nodeset v(xdut.xanalog.xcore.b1)={(vdd < 1.17 ? (fast > 0.5 ? 0.511 : 0.537) : (fast > 0.5 ? 0.496 : 0.531))*vdd}
.nodeset v(xdut.xanalog.xcore.b2)={(vdd < 1.17 ? (fast > 0.5 ? 0.521 : 0.548) : (fast > 0.5 ? 0.506 : 0.541))*vdd}
.nodeset v(xdut.xanalog.xcore.b3)={(vdd < 1.17 ? (fast > 0.5 ? 0.530 : 0.557) : (fast > 0.5 ? 0.515 : 0.549))*vdd}
.nodeset v(xdut.xanalog.xcore.b4)={(vdd < 1.17 ? (fast > 0.5 ? 0.538 : 0.565) : (fast > 0.5 ? 0.522 : 0.557))*vdd}
.nodeset v(xdut.xanalog.xcore.b5)={(vdd < 1.17 ? (fast > 0.5 ? 0.546 : 0.573) : (fast > 0.5 ? 0.530 : 0.564))*vdd}
.nodeset v(xdut.xanalog.xcore.b6)={(vdd < 1.17 ? (fast > 0.5 ? 0.553 : 0.580) : (fast > 0.5 ? 0.536 : 0.571))*vdd}
.nodeset v(xdut.xanalog.xcore.b7)={(vdd < 1.17 ? (fast > 0.5 ? 0.560 : 0.587) : (fast > 0.5 ? 0.543 : 0.577))*vdd}

* FINE COMPARATORS
.nodeset v(xdut.xanalog.xcore.xcmp1_common)={(vdd < 1.17 ? (fast > 0.5 ? 0.541 : 0.600) : (fast > 0.5 ? 0.595 : 0.669))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_drain_down)={(vdd < 1.17 ? 0.843 : (fast > 0.5 ? 0.880 : 0.891))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.367 : 0.405) : (fast > 0.5 ? 0.433 : 0.479))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.397 : 0.431) : (fast > 0.5 ? 0.464 : 0.504))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.482 : 0.559) : (fast > 0.5 ? 0.519 : 0.618))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_hys_true)=0
.nodeset v(xdut.xanalog.xcore.xcmp1_load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.485 : 0.562) : (fast > 0.5 ? 0.521 : 0.620))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_load_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.967 : 0.978) : (fast > 0.5 ? 0.946 : 0.963))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_mirror)={(vdd < 1.17 ? 0.067 : (fast > 0.5 ? 0.040 : 0.032))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.566) : (fast > 0.5 ? 0.531 : 0.627))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.300 : 0.350) : (fast > 0.5 ? 0.358 : 0.420))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_common)={(vdd < 1.17 ? (fast > 0.5 ? 0.528 : 0.592) : (fast > 0.5 ? 0.580 : 0.659))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_drain_down)={(vdd < 1.17 ? 0.844 : (fast > 0.5 ? 0.901 : 0.904))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.364 : 0.404) : (fast > 0.5 ? 0.426 : 0.475))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.416 : 0.449) : (fast > 0.5 ? 0.481 : 0.519))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.465 : 0.549) : (fast > 0.5 ? 0.498 : 0.605))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_hys_true)=0
.nodeset v(xdut.xanalog.xcore.xcmp2_load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.468 : 0.551) : (fast > 0.5 ? 0.500 : 0.607))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_load_p)={(vdd < 1.17 ? 1 : (fast > 0.5 ? 0.974 : 1))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_mirror)={(vdd < 1.17 ? 0.065 : (fast > 0.5 ? 0.025 : 0.023))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.531 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.305 : 0.354) : (fast > 0.5 ? 0.361 : 0.423))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_common)={(vdd < 1.17 ? (fast > 0.5 ? 0.522 : 0.588) : (fast > 0.5 ? 0.570 : 0.654))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_drain_down)={(vdd < 1.17 ? 0.845 : (fast > 0.5 ? 0.913 : 0.911))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.366 : 0.407) : (fast > 0.5 ? 0.424 : 0.476))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.437 : 0.470) : (fast > 0.5 ? 0.498 : 0.536))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.457 : 0.544) : (fast > 0.5 ? 0.486 : 0.598))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_hys_true)=0
.nodeset v(xdut.xanalog.xcore.xcmp3_load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.459 : 0.546) : (fast > 0.5 ? 0.488 : 0.600))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_mirror)={(vdd < 1.17 ? 0.065 : 0)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.532 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.310 : 0.361) : (fast > 0.5 ? 0.365 : 0.428))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_common)={(vdd < 1.17 ? (fast > 0.5 ? 0.519 : 0.586) : (fast > 0.5 ? 0.565 : 0.650))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_drain_down)={(vdd < 1.17 ? 0.845 : (fast > 0.5 ? 0.919 : 0.915))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.371 : 0.413) : (fast > 0.5 ? 0.424 : 0.479))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.457 : 0.489) : (fast > 0.5 ? 0.514 : 0.553))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.453 : 0.542) : (fast > 0.5 ? 0.478 : 0.594))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_hys_true)=0
.nodeset v(xdut.xanalog.xcore.xcmp4_load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.455 : 0.544) : (fast > 0.5 ? 0.481 : 0.595))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_mirror)={(vdd < 1.17 ? 0.065 : 0)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.532 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.317 : 0.367) : (fast > 0.5 ? 0.370 : 0.433))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_common)={(vdd < 1.17 ? (fast > 0.5 ? 0.517 : 0.585) : (fast > 0.5 ? 0.562 : 0.649))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_drain_down)={(vdd < 1.17 ? 0.845 : (fast > 0.5 ? 0.923 : 0.917))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.376 : 0.418) : (fast > 0.5 ? 0.425 : 0.483))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.476 : 0.508) : (fast > 0.5 ? 0.530 : 0.569))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.451 : 0.541) : (fast > 0.5 ? 0.474 : 0.591))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_hys_true)=0
.nodeset v(xdut.xanalog.xcore.xcmp5_load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.453 : 0.543) : (fast > 0.5 ? 0.476 : 0.593))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_mirror)={(vdd < 1.17 ? 0.065 : 0)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.532 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.323 : 0.373) : (fast > 0.5 ? 0.375 : 0.438))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_common)={(vdd < 1.17 ? (fast > 0.5 ? 0.516 : 0.584) : (fast > 0.5 ? 0.560 : 0.647))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_drain_down)={(vdd < 1.17 ? 0.845 : (fast > 0.5 ? 0.926 : 0.919))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.381 : 0.424) : (fast > 0.5 ? 0.427 : 0.487))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.527) : (fast > 0.5 ? 0.546 : 0.586))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.450 : 0.540) : (fast > 0.5 ? 0.471 : 0.590))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_hys_true)=0
.nodeset v(xdut.xanalog.xcore.xcmp6_load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.452 : 0.542) : (fast > 0.5 ? 0.473 : 0.591))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_mirror)={(vdd < 1.17 ? 0.065 : 0)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.532 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.329 : 0.380) : (fast > 0.5 ? 0.380 : 0.443))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_common)={(vdd < 1.17 ? (fast > 0.5 ? 0.516 : 0.584) : (fast > 0.5 ? 0.559 : 0.647))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_drain_down)={(vdd < 1.17 ? 0.845 : (fast > 0.5 ? 0.927 : 0.920))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_drain_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.387 : 0.429) : (fast > 0.5 ? 0.428 : 0.492))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_drain_p)={(vdd < 1.17 ? (fast > 0.5 ? 0.512 : 0.544) : (fast > 0.5 ? 0.561 : 0.602))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_drain_up)={(vdd < 1.17 ? (fast > 0.5 ? 0.494 : 0.568) : (fast > 0.5 ? 0.534 : 0.629))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_hys_bar)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_hys_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.449 : 0.540) : (fast > 0.5 ? 0.470 : 0.589))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_hys_true)=0
.nodeset v(xdut.xanalog.xcore.xcmp7_load_n)={(vdd < 1.17 ? (fast > 0.5 ? 0.451 : 0.542) : (fast > 0.5 ? 0.472 : 0.590))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_mirror)={(vdd < 1.17 ? 0.065 : 0)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_second_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.492 : 0.567) : (fast > 0.5 ? 0.532 : 0.628))*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_tail)={(vdd < 1.17 ? (fast > 0.5 ? 0.335 : 0.386) : (fast > 0.5 ? 0.384 : 0.449))*vdd}

* ENCODER BUFFERS
.nodeset v(xdut.xencoder.c_buf)={vdd}
.nodeset v(xdut.xencoder.m_buf)=0
.nodeset v(xdut.xencoder.s_buf)=0
.nodeset v(xdut.xencoder.t1_buf)=0
.nodeset v(xdut.xencoder.t2_buf)=0
.nodeset v(xdut.xencoder.t3_buf)=0
.nodeset v(xdut.xencoder.t4_buf)=0
.nodeset v(xdut.xencoder.t5_buf)=0
.nodeset v(xdut.xencoder.t6_buf)=0
.nodeset v(xdut.xencoder.t7_buf)=0
.nodeset v(xdut.xencoder.xbuffers.xbuf_c.net1)=0
.nodeset v(xdut.xencoder.xbuffers.xbuf_m.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_s.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_t1.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_t2.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_t3.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_t4.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_t5.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_t6.net1)={vdd}
.nodeset v(xdut.xencoder.xbuffers.xbuf_t7.net1)={vdd}
