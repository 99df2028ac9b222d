* cmut element of 25 cells in water, after Cicek, "A Front-End Integrated Circuit for 3D Acoustic
* Imaging Using 2D Capacitive Micromachined Ultrasonic Transducer Arrays", section 1.5 (Table 1.1,
* Figure 1.7), transformer ratio from section 3.4

.subckt element pad gnd reflection=0.15

* port capacitance
* gap 0.15 um of air under 0.30 um of nitride membrane on 0.15 um of nitride insulator (eps_r 7.5)
* is 0.21 um effective, 42.2 aF/um2. 25 cells of 15 um radius with the electrode over 80 % of each
* membrane give C0 = 0.60 pF; the bump and pad add 0.70 pF, for 1.3 pF at the pad
c0 pad gnd 0.60p
cparasitic pad gnd 0.70p

* transformer, n = 9.5795 uN/V
* the membrane side counts one volt as one micronewton and one ampere as one metre per second,
* so the thesis values, which are referred to the port, are scaled by 1e6 n^2 there
.param ratio = 9.5795e-6
.param referred = {1e6 * ratio * ratio}
eforce force gnd pad gnd {1e6 * ratio}
vvelocity force membrane 0
fdrive pad gnd vvelocity {ratio}

* membrane mass and stiffness
lmembrane membrane stiffness {3.27e-3 * referred}
cmembrane stiffness water {2.04e-14 / referred}

* water, ten wavelengths at 3.5 MHz
* the thesis ends the line in an open, a perfect reflector, whose echo is about 80 mV at the pad
* and clips the receiver; a partial reflector of the given coefficient is used instead, noiseless
* because the element's own noise is not the channel's
.param impedance = {2.191e6 * referred}
twater water gnd reflector gnd z0={impedance} td=2.857u
rreflector reflector gnd {impedance * (1 + reflection) / (1 - reflection)} noisy=0

.ends
