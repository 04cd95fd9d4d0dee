.subckt ota vdd vss inp inn outp outn senp senn vcm ibias

* BIAS
* Mirrors repeat the fingers of their reference diode, because the kit's
* narrow-width effect makes a 2u finger carry about 30% less per micron than an 8u one.
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ one unit, long for matching
xmtail tail ibias vss vss sg13_lv_nmos w=16u l=8u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ 8 Iu, the pair outweighs the folding sources in noise
xmcmtail cmtail ibias vss vss sg13_lv_nmos w=4u l=8u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 2 Iu for the CMFB pair
xmprefsink prefsink ibias vss vss sg13_lv_nmos w=4u l=8u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 2 Iu into the PMOS reference
xmprefsinkcas pgate ncas prefsink vss sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ holds the same Vds as the sinks
xmpcassink pcas ibias vss vss sg13_lv_nmos w=1u l=8u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ Iu/2 is enough for a gate voltage

* The top gates ride up with vdd at power-up and only the 2 Iu of the
* reference pulls them down, which sets how fast the amplifier starts.
xmpref prefcas pgate vdd vdd sg13_lv_pmos w=20u l=8u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ four fingers of the top sources
xmprefcas pgate pcas prefcas prefcas sg13_lv_pmos w=10.8u l=2u ad=3.24p as=3.24p pd=22.4u ps=22.4u $ density of the folding cascodes

* The folding sinks take their gate from a reference of their own, fed from
* the PMOS reference. The reference carries 2 Iu for a quick start and the
* sinks 1 Iu each, so that their saturation voltage leaves the NMOS cascode
* room under the driver at ss, 1.14 V and 125 C.
xmsinksrc sinksrccas pgate vdd vdd sg13_lv_pmos w=20u l=8u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 2 Iu, four fingers of the top sources
xmsinksrccas sinkgate pcas sinksrccas sinksrccas sg13_lv_pmos w=10.8u l=2u ad=3.24p as=3.24p pd=22.4u ps=22.4u $ density of the folding cascodes
xmsinkrefcas sinkgate ncas sinkref vss sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ holds the same Vds as the sinks
xmsinkref sinkref sinkgate vss vss sg13_lv_nmos w=16u l=16u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ two sinks in parallel

* CASCODE BIAS
* Each cascode gate comes from a stack whose outer device runs in triode at a
* higher density than the sources it guards, so those sources keep about their
* saturation voltage and the cascodes take the rest at every corner.
xmpcasstack pcasstack pcas vdd vdd sg13_lv_pmos w=0.6u l=4u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ four times the density of the top sources
xmpcasdiode pcas pcas pcasstack pcasstack sg13_lv_pmos w=2.6u l=2u ad=0.78p as=0.78p pd=5.8u ps=5.8u $ density of the folding cascodes

* The NMOS leg copies the PMOS stack and not pgate, because pgate needs ncas
* and the two could otherwise rest at zero current.
xmncassourcestack ncassource pcas vdd vdd sg13_lv_pmos w=0.6u l=4u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ copy of the PMOS stack
xmncassource ncas pcas ncassource ncassource sg13_lv_pmos w=2.6u l=2u ad=0.78p as=0.78p pd=5.8u ps=5.8u $ copy of the PMOS stack
xmncasstack ncasstack ncas vss vss sg13_lv_nmos w=1.2u l=20u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ 4 times the density of the sinks
xmncasdiode ncas ncas ncasstack vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ density of the folding cascodes

* INPUT PAIR
xminp foldp inp tail vss sg13_lv_nmos w=150u l=10u ng=15 ad=45p as=45p pd=301u ps=301u $ 1500 um2 for 0.1 mV of Vth sigma
xminn foldn inn tail vss sg13_lv_nmos w=150u l=10u ng=15 ad=45p as=45p pd=301u ps=301u $ 1500 um2 for 0.1 mV of Vth sigma

* FOLDED CASCODE
* A full overload steers 8 Iu into one side, more than the 5 Iu of its top
* source and CMFB copy, so that side's cascode turns off until the loop recovers.
xmtopp foldp pgate vdd vdd sg13_lv_pmos w=46u l=8u ng=9 ad=13.8p as=13.8p pd=93.6u ps=93.6u $ 4.5 Iu, 368 um2; 5.1 um fingers centre the output common mode
xmtopn foldn pgate vdd vdd sg13_lv_pmos w=46u l=8u ng=9 ad=13.8p as=13.8p pd=93.6u ps=93.6u $ 4.5 Iu, 368 um2; 5.1 um fingers centre the output common mode
xmpcasp stagep pcas foldp foldp sg13_lv_pmos w=5.4u l=2u ad=1.62p as=1.62p pd=11.6u ps=11.6u $ 1 Iu, 2 um for an NMOS-like self-gain near 43
xmpcasn stagen pcas foldn foldn sg13_lv_pmos w=5.4u l=2u ad=1.62p as=1.62p pd=11.6u ps=11.6u $ 1 Iu, 2 um for an NMOS-like self-gain near 43
xmncasp stagep ncas sinkp vss sg13_lv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 1 Iu, self-gain near 43 at 2 um
xmncasn stagen ncas sinkn vss sg13_lv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 1 Iu, self-gain near 43 at 2 um
xmsinkp sinkp sinkgate vss vss sg13_lv_nmos w=8u l=16u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ 1 Iu, 128 um2, half the density of the other mirrors
xmsinkn sinkn sinkgate vss vss sg13_lv_nmos w=8u l=16u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ 1 Iu, 128 um2, half the density of the other mirrors

* SECOND STAGE
* The driver's Vsg is all the room that the top source and the PMOS cascode
* get, and it is 0.40 V at ff_hot in low-power mode. Its drop
* below vdd is the room of the NMOS cascode and sink at ss, 1.14 V and 125 C
* in fast mode, where the driver needs 0.66 V.
xmoutp outp stagep vdd vdd sg13_lv_pmos w=5u l=1u ad=1.5p as=1.5p pd=10.6u ps=10.6u $ gm2 near 50 uS at 8 Iu
xmoutn outn stagen vdd vdd sg13_lv_pmos w=5u l=1u ad=1.5p as=1.5p pd=10.6u ps=10.6u $ gm2 near 50 uS at 8 Iu
xmloadp outp ibias vss vss sg13_lv_nmos w=16u l=8u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ 8 Iu, sinks the 4 uA peak of the load in low-power mode
xmloadn outn ibias vss vss sg13_lv_nmos w=16u l=8u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ 8 Iu, sinks the 4 uA peak of the load in low-power mode

* MILLER COMPENSATION
xrzp stagep zerop vss rppd w=2u l=270u b=0 $ 35 kOhm, above 1/gm2 in both modes: a left half-plane zero that gives back the phase the converter's load takes in fast mode, while the closed loop keeps 1 MHz at ff_hot
xrzn stagen zeron vss rppd w=2u l=270u b=0 $ 35 kOhm, above 1/gm2 in both modes: a left half-plane zero that gives back the phase the converter's load takes in fast mode, while the closed loop keeps 1 MHz at ff_hot
xccp zerop outp cap_cmim w=33u l=33u $ 1.6 pF sets the noise bandwidth, still over 1 MHz closed loop at ss_cold in fast mode
xccn zeron outn cap_cmim w=33u l=33u $ 1.6 pF sets the noise bandwidth, still over 1 MHz closed loop at ss_cold in fast mode

* COMMON-MODE FEEDBACK
* The CMFB steers about an eighth of each top source. That keeps the
* common-mode loop close to the differential one and its mismatch small.
xrsensep senp sense vss rhigh w=1u l=350u b=0 $ 500 kOhm, so the load keeps the output current
xcsensep senp sense cap_cmim w=7u l=7u $ 75 fF, flattens the sense divider above 4 MHz
xrsensen senn sense vss rhigh w=1u l=350u b=0 $ 500 kOhm, so the load keeps the output current
xcsensen senn sense cap_cmim w=7u l=7u $ 75 fF, flattens the sense divider above 4 MHz
xmcmsense cmfb sense cmtail vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ low Vgs keeps the CMFB tail saturated at ss_cold
xmcmref cmbalance vcm cmtail vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches the sense device
xmcmdiode cmfb cmfb vdd vdd sg13_lv_pmos w=6u l=4u ad=1.8p as=1.8p pd=12.6u ps=12.6u $ 1.7 times the copies, which sets the loop gain
xmcmbalance cmbalance cmbalance vdd vdd sg13_lv_pmos w=6u l=4u ad=1.8p as=1.8p pd=12.6u ps=12.6u $ gives the reference side the same Vds
xmcmtopp foldp cmfb vdd vdd sg13_lv_pmos w=4.9u l=5.6u ad=1.47p as=1.47p pd=10.4u ps=10.4u $ 27 um2, larger slows the CMFB gate
xmcmtopn foldn cmfb vdd vdd sg13_lv_pmos w=4.9u l=5.6u ad=1.47p as=1.47p pd=10.4u ps=10.4u $ 27 um2, larger slows the CMFB gate

.ends ota
