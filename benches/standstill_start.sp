* BIAS
.nodeset v(xdut.xanalog.iamp_c)={(fast > 0.5 ? 0.415 : 0.295)*vdd}
.nodeset v(xdut.xanalog.iamp_s)={(fast > 0.5 ? 0.415 : 0.295)*vdd}
.nodeset v(xdut.xanalog.icmp1)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp2)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp3)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp4)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp5)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp6)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp7)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp_c)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp_m)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.icmp_s)={(fast > 0.5 ? 0.368 : 0.269)*vdd}
.nodeset v(xdut.xanalog.ifold)={(fast > 0.5 ? 0.322 : 0.242)*vdd}
.nodeset v(xdut.xanalog.icas1)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas2)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas3)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas4)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas5)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas6)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas7)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas_c)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas_m)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.icas_s)={(fast > 0.5 ? 0.308 : 0.234)*vdd}
.nodeset v(xdut.xanalog.imon)={(fast > 0.5 ? 0.383 : 0.283)*vdd}
.nodeset v(xdut.xanalog.xbias.kick)=0 v(xdut.xanalog.xbias.ngate)={0.256*vdd} v(xdut.xanalog.xbias.nr1)={0.029*vdd} v(xdut.xanalog.xbias.nr2)=0
.nodeset v(xdut.xanalog.xbias.nr3)=0 v(xdut.xanalog.xbias.nres)={0.039*vdd} v(xdut.xanalog.xbias.pgate)={0.534*vdd} v(xdut.xanalog.xbias.pull)={0.842*vdd}

* CHANNEL AMPLIFIERS
.nodeset v(xdut.xanalog.xamp_c.cmbalance)={(fast > 0.5 ? 0.530 : 0.630)*vdd}
.nodeset v(xdut.xanalog.xamp_c.cmfb)={(fast > 0.5 ? 0.517 : 0.573)*vdd}
.nodeset v(xdut.xanalog.xamp_c.cmtail)={(fast > 0.5 ? 0.168 : 0.227)*vdd}
.nodeset v(xdut.xanalog.xamp_c.foldn)={(fast > 0.5 ? 0.818 : 0.910)*vdd}
.nodeset v(xdut.xanalog.xamp_c.foldp)={(fast > 0.5 ? 0.816 : 0.907)*vdd}
.nodeset v(xdut.xanalog.xamp_c.ncas)={(fast > 0.5 ? 0.474 : 0.328)*vdd}
.nodeset v(xdut.xanalog.xamp_c.ncassource)={(fast > 0.5 ? 0.812 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_c.ncasstack)={(fast > 0.5 ? 0.108 : 0.062)*vdd}
.nodeset v(xdut.xanalog.xamp_c.pcas)={(fast > 0.5 ? 0.372 : 0.520)*vdd}
.nodeset v(xdut.xanalog.xamp_c.pcasstack)={(fast > 0.5 ? 0.812 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_c.pgate)={(fast > 0.5 ? 0.506 : 0.590)*vdd}
.nodeset v(xdut.xanalog.xamp_c.prefcas)={(fast > 0.5 ? 0.816 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_c.prefsink)={(fast > 0.5 ? 0.136 : 0.089)*vdd}
.nodeset v(xdut.xanalog.xamp_c.sense)={(fast > 0.5 ? 0.510 : 0.546)*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkgate)={(fast > 0.5 ? 0.343 : 0.245)*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkn)={(fast > 0.5 ? 0.121 : 0.078)*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkp)={(fast > 0.5 ? 0.119 : 0.076)*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinkref)={(fast > 0.5 ? 0.131 : 0.082)*vdd}
.nodeset v(xdut.xanalog.xamp_c.sinksrccas)={(fast > 0.5 ? 0.815 : 0.905)*vdd}
.nodeset v(xdut.xanalog.xamp_c.stagen)={(fast > 0.5 ? 0.474 : 0.629)*vdd}
.nodeset v(xdut.xanalog.xamp_c.stagep)={(fast > 0.5 ? 0.400 : 0.489)*vdd}
.nodeset v(xdut.xanalog.xamp_c.tail)={(fast > 0.5 ? 0.259 : 0.295)*vdd}
.nodeset v(xdut.xanalog.xamp_c.zeron)={(fast > 0.5 ? 0.474 : 0.628)*vdd}
.nodeset v(xdut.xanalog.xamp_c.zerop)={(fast > 0.5 ? 0.400 : 0.489)*vdd}
.nodeset v(xdut.xanalog.xamp_c.xccn.1)={(fast > 0.5 ? 0.474 : 0.628)*vdd}
.nodeset v(xdut.xanalog.xamp_c.xccp.1)={(fast > 0.5 ? 0.400 : 0.489)*vdd}
.nodeset v(xdut.xanalog.xamp_c.xcsensen.1)={(fast > 0.5 ? 0.380 : 0.416)*vdd}
.nodeset v(xdut.xanalog.xamp_c.xcsensep.1)={(fast > 0.5 ? 0.640 : 0.676)*vdd}
.nodeset v(xdut.xanalog.xamp_s.cmbalance)={(fast > 0.5 ? 0.521 : 0.620)*vdd}
.nodeset v(xdut.xanalog.xamp_s.cmfb)={(fast > 0.5 ? 0.520 : 0.577)*vdd}
.nodeset v(xdut.xanalog.xamp_s.cmtail)={(fast > 0.5 ? 0.162 : 0.220)*vdd}
.nodeset v(xdut.xanalog.xamp_s.foldn)={(fast > 0.5 ? 0.815 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_s.foldp)={(fast > 0.5 ? 0.815 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_s.ncas)={(fast > 0.5 ? 0.474 : 0.328)*vdd}
.nodeset v(xdut.xanalog.xamp_s.ncassource)={(fast > 0.5 ? 0.812 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_s.ncasstack)={(fast > 0.5 ? 0.108 : 0.062)*vdd}
.nodeset v(xdut.xanalog.xamp_s.pcas)={(fast > 0.5 ? 0.372 : 0.520)*vdd}
.nodeset v(xdut.xanalog.xamp_s.pcasstack)={(fast > 0.5 ? 0.812 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_s.pgate)={(fast > 0.5 ? 0.506 : 0.590)*vdd}
.nodeset v(xdut.xanalog.xamp_s.prefcas)={(fast > 0.5 ? 0.816 : 0.906)*vdd}
.nodeset v(xdut.xanalog.xamp_s.prefsink)={(fast > 0.5 ? 0.136 : 0.089)*vdd}
.nodeset v(xdut.xanalog.xamp_s.sense)={(fast > 0.5 ? 0.500 : 0.535)*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkgate)={(fast > 0.5 ? 0.343 : 0.245)*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkn)={(fast > 0.5 ? 0.119 : 0.076)*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkp)={(fast > 0.5 ? 0.120 : 0.077)*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinkref)={(fast > 0.5 ? 0.131 : 0.082)*vdd}
.nodeset v(xdut.xanalog.xamp_s.sinksrccas)={(fast > 0.5 ? 0.815 : 0.905)*vdd}
.nodeset v(xdut.xanalog.xamp_s.stagen)={(fast > 0.5 ? 0.419 : 0.516)*vdd}
.nodeset v(xdut.xanalog.xamp_s.stagep)={(fast > 0.5 ? 0.448 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xamp_s.tail)={(fast > 0.5 ? 0.258 : 0.294)*vdd}
.nodeset v(xdut.xanalog.xamp_s.zeron)={(fast > 0.5 ? 0.419 : 0.516)*vdd}
.nodeset v(xdut.xanalog.xamp_s.zerop)={(fast > 0.5 ? 0.448 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xamp_s.xccn.1)={(fast > 0.5 ? 0.419 : 0.516)*vdd}
.nodeset v(xdut.xanalog.xamp_s.xccp.1)={(fast > 0.5 ? 0.448 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xamp_s.xcsensen.1)={(fast > 0.5 ? 0.504 : 0.539)*vdd}
.nodeset v(xdut.xanalog.xamp_s.xcsensep.1)={(fast > 0.5 ? 0.495 : 0.530)*vdd}

* OCTANT COMPARATORS
.nodeset v(xdut.c)={vdd} v(xdut.m)=0 v(xdut.s)=0
.nodeset v(xdut.xanalog.c_raw)={vdd} v(xdut.xanalog.m_raw)=0 v(xdut.xanalog.s_raw)=0
.nodeset v(xdut.xanalog.xcmp_c.drain_up)={0.787*vdd} v(xdut.xanalog.xcmp_c.hys_bar)=0 v(xdut.xanalog.xcmp_c.hys_true)={vdd} v(xdut.xanalog.xcmp_c.load_n)={vdd}
.nodeset v(xdut.xanalog.xcmp_c.stage)=0
.nodeset v(xdut.xanalog.xcmp_c.common)={(fast > 0.5 ? 0.447 : 0.554)*vdd}
.nodeset v(xdut.xanalog.xcmp_c.drain_down)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcmp_c.hys_tail)={(fast > 0.5 ? 0.350 : 0.501)*vdd}
.nodeset v(xdut.xanalog.xcmp_c.load_p)={(fast > 0.5 ? 0.352 : 0.502)*vdd}
.nodeset v(xdut.xanalog.xcmp_c.mirror)={(fast > 0.5 ? 0.512 : 0.363)*vdd}
.nodeset v(xdut.xanalog.xcmp_c.second_tail)={(fast > 0.5 ? 0.483 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcmp_c.tail)={(fast > 0.5 ? 0.332 : 0.433)*vdd}
.nodeset v(xdut.xanalog.xcmp_m.drain_down)={0.782*vdd} v(xdut.xanalog.xcmp_m.hys_bar)={vdd} v(xdut.xanalog.xcmp_m.hys_true)=0 v(xdut.xanalog.xcmp_m.load_p)={vdd}
.nodeset v(xdut.xanalog.xcmp_m.mirror)={0.137*vdd} v(xdut.xanalog.xcmp_m.stage)={vdd}
.nodeset v(xdut.xanalog.xcmp_m.common)={(fast > 0.5 ? 0.450 : 0.556)*vdd}
.nodeset v(xdut.xanalog.xcmp_m.drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcmp_m.hys_tail)={(fast > 0.5 ? 0.355 : 0.504)*vdd}
.nodeset v(xdut.xanalog.xcmp_m.load_n)={(fast > 0.5 ? 0.356 : 0.505)*vdd}
.nodeset v(xdut.xanalog.xcmp_m.second_tail)={(fast > 0.5 ? 0.483 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcmp_m.tail)={(fast > 0.5 ? 0.304 : 0.369)*vdd}
.nodeset v(xdut.xanalog.xcmp_s.drain_down)={0.770*vdd} v(xdut.xanalog.xcmp_s.hys_bar)={vdd} v(xdut.xanalog.xcmp_s.hys_true)=0 v(xdut.xanalog.xcmp_s.mirror)={0.148*vdd}
.nodeset v(xdut.xanalog.xcmp_s.stage)={vdd}
.nodeset v(xdut.xanalog.xcmp_s.common)={(fast > 0.5 ? 0.502 : 0.584)*vdd}
.nodeset v(xdut.xanalog.xcmp_s.drain_up)={(fast > 0.5 ? 0.486 : 0.572)*vdd}
.nodeset v(xdut.xanalog.xcmp_s.hys_tail)={(fast > 0.5 ? 0.437 : 0.541)*vdd}
.nodeset v(xdut.xanalog.xcmp_s.load_n)={(fast > 0.5 ? 0.439 : 0.543)*vdd}
.nodeset v(xdut.xanalog.xcmp_s.load_p)={(fast > 0.5 ? 0.707 : 0.788)*vdd}
.nodeset v(xdut.xanalog.xcmp_s.second_tail)={(fast > 0.5 ? 0.412 : 0.510)*vdd}
.nodeset v(xdut.xanalog.xcmp_s.tail)={(fast > 0.5 ? 0.273 : 0.326)*vdd}

* FOLD AND LOCKOUT
.nodeset v(xdut.xanalog.xfold.cb)=0 v(xdut.xanalog.xfold.cd)={vdd} v(xdut.xanalog.xfold.mb)={vdd} v(xdut.xanalog.xfold.md)=0
.nodeset v(xdut.xanalog.xfold.sb)={vdd} v(xdut.xanalog.xfold.sd)=0
.nodeset v(xdut.xanalog.xfold.xbuf_c.net1)=0
.nodeset v(xdut.xanalog.xfold.xbuf_m.net1)={vdd}
.nodeset v(xdut.xanalog.xfold.xbuf_s.net1)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.delayed)={vdd} v(xdut.xanalog.xfold.xlock_c.delayed_b)=0 v(xdut.xanalog.xfold.xlock_c.nsrc)=0 v(xdut.xanalog.xfold.xlock_c.open)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.psrc)={vdd} v(xdut.xanalog.xfold.xlock_c.ramp)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xcram.1)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.db)=0 v(xdut.xanalog.xfold.xlock_c.xlatch.gate_b)=0 v(xdut.xanalog.xfold.xlock_c.xlatch.gate_bb)={vdd} v(xdut.xanalog.xfold.xlock_c.xlatch.net4)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_c.xlatch.net8)={vdd} v(xdut.xanalog.xfold.xlock_c.xlatch.qint)={vdd} v(xdut.xanalog.xfold.xlock_c.xlatch.qint_b)=0
.nodeset v(xdut.xanalog.xfold.xlock_c.xopen.net1)=0 v(xdut.xanalog.xfold.xlock_c.xopen.net3)=0 v(xdut.xanalog.xfold.xlock_c.xopen.net5)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.delayed)=0 v(xdut.xanalog.xfold.xlock_m.delayed_b)={vdd} v(xdut.xanalog.xfold.xlock_m.nsrc)=0 v(xdut.xanalog.xfold.xlock_m.open)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.psrc)={vdd} v(xdut.xanalog.xfold.xlock_m.ramp)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xcram.1)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.db)={vdd} v(xdut.xanalog.xfold.xlock_m.xlatch.gate_b)=0 v(xdut.xanalog.xfold.xlock_m.xlatch.gate_bb)={vdd} v(xdut.xanalog.xfold.xlock_m.xlatch.net7)=0
.nodeset v(xdut.xanalog.xfold.xlock_m.xlatch.net9)=0 v(xdut.xanalog.xfold.xlock_m.xlatch.qint)=0 v(xdut.xanalog.xfold.xlock_m.xlatch.qint_b)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_m.xopen.net1)=0 v(xdut.xanalog.xfold.xlock_m.xopen.net5)={vdd} v(xdut.xanalog.xfold.xlock_m.xopen.net6)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.delayed)=0 v(xdut.xanalog.xfold.xlock_s.delayed_b)={vdd} v(xdut.xanalog.xfold.xlock_s.nsrc)=0 v(xdut.xanalog.xfold.xlock_s.open)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.db)={vdd} v(xdut.xanalog.xfold.xlock_s.xlatch.gate_b)=0 v(xdut.xanalog.xfold.xlock_s.xlatch.gate_bb)={vdd} v(xdut.xanalog.xfold.xlock_s.xlatch.net7)=0
.nodeset v(xdut.xanalog.xfold.xlock_s.xlatch.net9)=0 v(xdut.xanalog.xfold.xlock_s.xlatch.qint)=0 v(xdut.xanalog.xfold.xlock_s.xlatch.qint_b)={vdd}
.nodeset v(xdut.xanalog.xfold.xlock_s.xopen.net1)=0 v(xdut.xanalog.xfold.xlock_s.xopen.net5)={vdd} v(xdut.xanalog.xfold.xlock_s.xopen.net6)={vdd}

* FINE COMPARATORS
* Names follow the extracted core, which spells the comparators' nets xcmpN_name. The values
* were taken from the comparator before its input pair was cascoded.
.nodeset v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0
.nodeset v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0
.nodeset v(xdut.xanalog.xcore.xcmp1_drain_down)={0.771*vdd} v(xdut.xanalog.xcore.xcmp1_hys_bar)={vdd} v(xdut.xanalog.xcore.xcmp1_hys_true)=0 v(xdut.xanalog.xcore.xcmp1_mirror)={0.151*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_common)={(fast > 0.5 ? 0.499 : 0.581)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_hys_tail)={(fast > 0.5 ? 0.425 : 0.537)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_load_n)={(fast > 0.5 ? 0.427 : 0.538)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_load_p)={(fast > 0.5 ? 0.875 : 0.948)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_second_tail)={(fast > 0.5 ? 0.478 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp1_tail)={(fast > 0.5 ? 0.275 : 0.329)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_hys_bar)={vdd} v(xdut.xanalog.xcore.xcmp2_hys_true)=0 v(xdut.xanalog.xcore.xcmp2_mirror)={0.150*vdd} v(xdut.xanalog.xcore.xcmp2_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_common)={(fast > 0.5 ? 0.480 : 0.569)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_drain_down)={(fast > 0.5 ? 0.781 : 0.772)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_hys_tail)={(fast > 0.5 ? 0.398 : 0.520)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_load_n)={(fast > 0.5 ? 0.400 : 0.522)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_load_p)={(fast > 0.5 ? 0.955 : 0.982)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_second_tail)={(fast > 0.5 ? 0.482 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp2_tail)={(fast > 0.5 ? 0.278 : 0.333)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_hys_bar)={vdd} v(xdut.xanalog.xcore.xcmp3_hys_true)=0 v(xdut.xanalog.xcore.xcmp3_mirror)={0.149*vdd} v(xdut.xanalog.xcore.xcmp3_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_common)={(fast > 0.5 ? 0.468 : 0.562)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_drain_down)={(fast > 0.5 ? 0.782 : 0.773)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_hys_tail)={(fast > 0.5 ? 0.381 : 0.512)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_load_n)={(fast > 0.5 ? 0.382 : 0.513)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_load_p)={(fast > 0.5 ? 0.973 : 0.990)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_second_tail)={(fast > 0.5 ? 0.483 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp3_tail)={(fast > 0.5 ? 0.283 : 0.338)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_drain_down)={0.774*vdd} v(xdut.xanalog.xcore.xcmp4_hys_bar)={vdd} v(xdut.xanalog.xcore.xcmp4_hys_true)=0 v(xdut.xanalog.xcore.xcmp4_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_mirror)={0.148*vdd} v(xdut.xanalog.xcore.xcmp4_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_common)={(fast > 0.5 ? 0.460 : 0.559)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_hys_tail)={(fast > 0.5 ? 0.370 : 0.508)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_load_n)={(fast > 0.5 ? 0.372 : 0.509)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_second_tail)={(fast > 0.5 ? 0.483 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp4_tail)={(fast > 0.5 ? 0.287 : 0.345)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_drain_down)={0.774*vdd} v(xdut.xanalog.xcore.xcmp5_hys_bar)={vdd} v(xdut.xanalog.xcore.xcmp5_hys_true)=0 v(xdut.xanalog.xcore.xcmp5_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_mirror)={0.148*vdd} v(xdut.xanalog.xcore.xcmp5_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_common)={(fast > 0.5 ? 0.456 : 0.558)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_hys_tail)={(fast > 0.5 ? 0.363 : 0.506)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_load_n)={(fast > 0.5 ? 0.365 : 0.507)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_second_tail)={(fast > 0.5 ? 0.483 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp5_tail)={(fast > 0.5 ? 0.292 : 0.351)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_drain_down)={0.775*vdd} v(xdut.xanalog.xcore.xcmp6_hys_bar)={vdd} v(xdut.xanalog.xcore.xcmp6_hys_true)=0 v(xdut.xanalog.xcore.xcmp6_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_mirror)={0.147*vdd} v(xdut.xanalog.xcore.xcmp6_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_common)={(fast > 0.5 ? 0.453 : 0.557)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_hys_tail)={(fast > 0.5 ? 0.359 : 0.505)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_load_n)={(fast > 0.5 ? 0.361 : 0.506)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_second_tail)={(fast > 0.5 ? 0.483 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp6_tail)={(fast > 0.5 ? 0.296 : 0.357)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_drain_down)={0.775*vdd} v(xdut.xanalog.xcore.xcmp7_hys_bar)={vdd} v(xdut.xanalog.xcore.xcmp7_hys_true)=0 v(xdut.xanalog.xcore.xcmp7_load_p)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_mirror)={0.146*vdd} v(xdut.xanalog.xcore.xcmp7_stage)={vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_common)={(fast > 0.5 ? 0.451 : 0.556)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_drain_up)={(fast > 0.5 ? 0.484 : 0.571)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_hys_tail)={(fast > 0.5 ? 0.357 : 0.504)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_load_n)={(fast > 0.5 ? 0.358 : 0.505)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_second_tail)={(fast > 0.5 ? 0.483 : 0.570)*vdd}
.nodeset v(xdut.xanalog.xcore.xcmp7_tail)={(fast > 0.5 ? 0.300 : 0.364)*vdd}

* ENCODER BUFFERS
.nodeset v(xdut.xencoder.c_buf)={vdd} v(xdut.xencoder.m_buf)=0 v(xdut.xencoder.s_buf)=0 v(xdut.xencoder.t1_buf)=0
.nodeset v(xdut.xencoder.t2_buf)=0 v(xdut.xencoder.t3_buf)=0 v(xdut.xencoder.t4_buf)=0 v(xdut.xencoder.t5_buf)=0
.nodeset v(xdut.xencoder.t6_buf)=0 v(xdut.xencoder.t7_buf)=0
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
