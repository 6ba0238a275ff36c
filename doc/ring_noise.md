# DUBRA ring and ring regulator noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
phase noise of the ring and of its regulator is an estimate from simulated sensitivities and
device noise, and every figure below is labelled as such. benches/ring_noise.py makes the
estimate at the running corner on the extracted ring. The model bench calls its `measure(where,
folder)` at typical, and `python3 benches/ring_noise.py --corner C` prints the figures. The
estimate is of the free-running ring. The loop's shaping and the other sources of jitter are
applied in the model.

## 1. Method

### 1.1 Lock point

The ring runs as the ringcell bench runs it: the extraction of the drawn ring with lsring, the
divider at ratio 6 and obuf as its load, and vreg_r from a source behind 10 Ω and 2 pF, so that
the ring alone is measured. One transient at 50 steps a cycle visits the bands at vmid, takes the
band nearest 960 MHz, and moves the source by a secant on ln f until the ring is within 0.02 % of
960 MHz. Two further points 10 mV either side give the ring's gain in Hz per volt of vreg_r and
its conductance (dI/dV), both from the measured mean vreg_r of each point.

### 1.2 Impulse sensitivity

Each node is kicked 20 times by triangular current pulses 10 ps wide, each of 0.3 % of the node's
q_max. The kicks follow one another 1 + 1/20 periods apart, so each node's train steps once
through the cycle, and the three trains run in one transient at 200 steps a cycle with trap. A
second transient with the same pulses at zero charge keeps the same breakpoints and is the
unkicked reference. Every crossing of the three nodes, rising and falling at half of vreg_r, is
read against the same crossing of the reference, and the lasting shift of a kick is the change in
the mean delay from the window before it to the window after it. A window opens half a period
after a kick starts and closes 10 ps before the next one starts. The phase of a kick is the time
of its centre after the last rising osc crossing, corrected for the delay gathered before it.

The sensitivity is then

    Γ(θ) = Δφ q_max / Δq,   Δφ = -2π Δt / T,

where Δt is the shift (a later edge is a phase lost), T the unkicked period and Δq the kick's
charge. q_max is the node's capacitance times its swing, and the capacitance is the mean over the
frozen points (section 1.3) of the imaginary part of the node's admittance at the ring's
frequency, with every other node held. A third transient kicks osc again at twice the charge, and
the two sensitivities must agree.

### 1.3 Device noise

The last whole cycle of the reference run is sampled at 16 even phases from the rising osc
crossing. At each point, osc, n2, n3 and vreg_r are held by sources at their voltages, and the
current that each node's source takes is read through a unit transresistance by .noise (the
default sparse solver, since KLU breaks .noise). This gives the short-circuit noise of each node
at the bias of that point. The white level is the node's total at the ring's frequency less the
devices' flicker there. Each device's flicker is read at 1 MHz as S·f, and again at 100 kHz for
its slope. The loads (lsring, the divider, obuf) and the source behind vreg_r are not in these
runs.

### 1.4 Combination

The sensitivity per charge g(θ) = Γ(θ)/q_max and the noise of the frozen points are interpolated
linearly and periodically onto 720 phases. In the formulation of Hajimiri and Lee ("A General
Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998),
white noise enters through the
mean of the squared product and each device's flicker through the square of the mean product, so
the single-sided phase noise of the free-running ring is

    S_φ(f) = a2 / f² + a3 / f³,
    a2 = Σ_nodes ⟨g² S_white⟩ / (2π)²,
    a3 = Σ_nodes Σ_devices ⟨g √(S_flicker,d · f)⟩² / (2π)²,

with ⟨ ⟩ the mean over the cycle, and L(f) = S_φ(f)/2.

### 1.5 Ring regulator

The ring copy of the ldo runs as in the IP from the bias cell, with vctrl from a quiet source set
so that vreg_r is within 0.5 mV of the ring's lock point, and the ring as its load: its mean
current and its conductance, both noiseless. .noise gives the output noise PSD at vreg_r from
10 kHz to 100 MHz at 10 points a decade (regulator_psd). The noise of the filter and the pump on
vctrl belongs to the loop and is not in this figure. regulator_l_1mhz_dbc and
regulator_l_10mhz_dbc give the phase noise that this noise alone makes on the free-running ring
through its gain, K² S_v / (2 f²).

## 2. Assumptions

The estimate assumes the following, and the datasheet must state it with every jitter figure that
uses it.

- The phase responds linearly and time-variantly to small charges, so one sensitivity per node
  holds for every noise current (checked at twice the charge, section 4).
- Each device's noise is a stationary source whose level follows the bias of the cycle, taken
  from the noiseless transient at the frozen points. Devices are independent and each reaches one
  node.
- The white level at the ring's frequency holds at every harmonic of Γ. The bank switches' noise
  reaches the node through the MIM capacitors and is counted at that level near DC too, where
  only Γ_dc weighs it (Γ_dc² is under 3 % of Γ_rms²).
- Flicker is taken as 1/f, matched at 1 MHz. The kit's flicker exponents give a slope of 1.13 to
  1.15 at the ring's points, so a3 / f³ reads about 1.3 dB low at 100 kHz and 1.3 dB high at
  10 MHz against that slope.
- Amplitude noise is left out, and L(f) = S_φ(f)/2 holds only where S_φ is far below 1 rad²/Hz.
- The loads' own noise, the supply source's noise and vctrl's noise are left out of a2 and a3.
  The regulator's noise is given on its own and is not in a2 and a3.
- The lock point is found at 50 steps a cycle, which reads the frequency about 0.1 % below the
  200-step runs, so the estimate is at 960.8 to 961.2 MHz. f_osc_hz gives the frequency of the
  200-step run.
- q_max only scales Γ. a2 and a3 are from the sensitivity per charge and do not depend on it. As
  a check, three times q_max is 1.5 to 4.9 % below the charge that the ring draws from vreg_r each
  cycle, the rest being the crowbar current.

## 3. Results

The figures below are from `python3 benches/ring_noise.py --corner C` on the extracted ring at
each corner's own supply and temperature, each one run. They are estimates from sensitivities and
device noise.

| Figure                                          | tt                    | ss                    | ff                    |
|-------------------------------------------------|-----------------------|-----------------------|-----------------------|
| Supply and temperature                          | 1.8 V, 25 °C          | 1.71 V, 125 °C        | 1.89 V, -40 °C        |
| Band, vreg_r at 960 MHz                         | 2, 1.1327 V           | 1, 1.1473 V           | 4, 1.1433 V           |
| f_osc of the 200-step runs                      | 961.09 MHz            | 960.82 MHz            | 961.20 MHz            |
| Ring power at vreg_r                            | 0.504 mW              | 0.435 mW              | 0.670 mW              |
| q_max of osc, n2, n3                            | 150.7, 151.3, 151.8 fC | 123.9, 125.5, 125.4 fC | 199.1, 200.3, 201.2 fC |
| Γ_rms of osc, n2, n3                            | 0.973, 0.995, 0.986   | 1.008, 1.047, 1.029   | 0.955, 0.972, 0.967   |
| Γ_dc of osc, n2, n3                             | 0.156, 0.152, 0.159   | 0.134, 0.133, 0.141   | 0.162, 0.157, 0.163   |
| Kick at twice the charge, rms difference        | 1.93 %                | 1.95 %                | 1.84 %                |
| Spread within a window, of the rms shift        | 1.05 %                | 1.48 %                | 1.02 %                |
| a2                                              | 95.9 rad²·Hz          | 180.1 rad²·Hz         | 51.9 rad²·Hz          |
| a3 (matched at 1 MHz)                           | 1.10 × 10⁸ rad²·Hz²   | 1.32 × 10⁸ rad²·Hz²   | 9.35 × 10⁷ rad²·Hz²   |
| Flicker corner a3 / a2, flicker slope           | 1.15 MHz, 1.13        | 0.73 MHz, 1.15        | 1.80 MHz, 1.13        |
| L(100 kHz)                                      | -72.23 dBc/Hz         | -71.25 dBc/Hz         | -73.07 dBc/Hz         |
| L(1 MHz)                                        | -99.87 dBc/Hz         | -98.07 dBc/Hz         | -101.39 dBc/Hz        |
| L(10 MHz)                                       | -122.72 dBc/Hz        | -120.15 dBc/Hz        | -125.14 dBc/Hz        |
| Figure of merit at 1 MHz, ring power alone      | -162.50 dBc/Hz        | -161.34 dBc/Hz        | -162.78 dBc/Hz        |
| Ring gain at the lock point                     | 2.023 GHz/V           | 1.921 GHz/V           | 1.964 GHz/V           |
| Regulator noise at vreg_r, 1 MHz and 10 MHz     | 7.84, 7.01 nV/√Hz     | 10.05, 9.26 nV/√Hz    | 6.37, 5.51 nV/√Hz     |
| L from the regulator alone, 1 MHz and 10 MHz    | -99.01, -119.98 dBc/Hz | -97.29, -118.01 dBc/Hz | -101.06, -122.33 dBc/Hz |
| CPU time                                        | 66 to 86 s            | 76 s                  | 82 s                  |

The CPU time is that of one ngspice thread and moves with the load of the machine. At tt it was
66.3 s in the run above (10.4 s for the lock point, 21.0 and 21.6 s for the reference and kicked
transients, 9.8 s for the kick at twice the charge, 3.0 s for the frozen points and 0.4 s for the
regulator), and 72.6 and 85.7 s in two earlier runs of the same estimate.

The ring's own figure of merit, L + 10 log(P/1 mW) - 20 log(f0/Δf) with the ring's power alone,
is -161 to -163 dBc/Hz at 1 MHz, and -165.8 dBc/Hz at tt from the white part alone. That is at
the good end of the range for rings (about -150 to -160 dBc/Hz) and close to the white-noise
limit of an ideal inverter ring ("Phase Noise and Jitter in CMOS Ring Oscillators", Abidi, IEEE
Journal of Solid-State Circuits, 2006), which this ring nears because it is a plain three-stage
inverter ring with no current source and no buffer inside its power. The flicker corner of the
phase noise lies near 1 MHz, because Γ_dc is about 0.15 of Γ_rms (rise and fall are not
symmetric). The minimum-length lvt NMOS gives 72 % of a3 at tt and the PMOS the rest.

The regulator's noise through the ring's gain is as large as the ring's own noise at 1 MHz (0.3
to 0.9 dB above it) and 2.1 to 2.8 dB above it at 10 MHz at every corner, so the ring regulator
sets as much of the ring path's random jitter above the loop's crossover as the ring does. Its
5.5 to 10 nV/√Hz are flat from 1 MHz to 100 MHz.

The sensitivities and the frozen points' noise at typical are shown in doc/ring_isf.png, written
by `python3 benches/ring_noise.py --corner tt --plot doc/ring_isf.png`.

## 4. Checks

The runs below were made once at typical to check the method. Each changed one setting of the
estimate and was compared with the estimate as it stands (a scratch script that sets the module's
constants and calls measure()).

| Check                                            | Result                                                       |
|--------------------------------------------------|--------------------------------------------------------------|
| Kicks 3 + 1/20 periods apart instead of 1 + 1/20 | Γ_rms up to 0.2 % lower, Γ_dc up to 1.6 % lower, a2 0.2 % and a3 0.1 % lower, L(1 MHz) within 0.01 dB |
| Pulses 5 ps wide instead of 10 ps                | Γ_rms within 0.03 %, Γ_dc within 0.5 %, a2 within 0.02 %, L(1 MHz) within 0.01 dB |
| 8 and 32 frozen points instead of 16             | L(1 MHz) 0.15 dB higher and 0.09 dB lower, a3 5 % higher and 3 % lower |

Every run also checks itself: the kick at twice the charge (kick_linearity_pct) and the spread of
the delays within a window (kick_window_spread_pct) are in the table of section 3.

The kicked run's own unkicked stretch is not a usable reference. In the first runs the ring's
period still moved by 1.7 × 10⁻⁴ over 60 ns as the loads settled, which read as up to 0.5 ps of
false shift per three cycles. The zero-charge run removes that drift crossing by crossing.

## 5. Returned figures

`measure(where, folder)` takes the corner as the benches of benches/corner.py take it, runs in
folder, and returns the figures below. A run that cannot finish raises NoiseError or the error of
the simulation, and returns nothing.

| Key                    | Unit        | Content                                                          |
|------------------------|-------------|------------------------------------------------------------------|
| f_osc_hz               | Hz          | the ring's frequency in the 200-step reference run               |
| a2, a3                 | rad²·Hz, rad²·Hz² | S_φ(f) = a2 / f² + a3 / f³ of the free-running ring, single-sided |
| gamma_rms, gamma_dc    | none        | Γ_rms and Γ_dc of each node (osc, n2, n3)                        |
| l_1mhz_dbc             | dBc/Hz      | L(1 MHz) from a2 and a3                                          |
| regulator_psd          | Hz, V²/Hz   | (f, PSD) pairs of the regulator's output noise at vreg_r, 10 kHz to 100 MHz |
| ring_hz_per_v          | Hz/V        | the ring's gain against vreg_r at the lock point                 |

The dictionary also holds the figures that the command prints (L at 100 kHz and 10 MHz, the
flicker corner and slope, the figure of merit, band, vreg_r, ring current and power, q_max, the
kick checks, the regulator's noise at 1 and 10 MHz and its L, and the CPU time of each run), and
the run folder keeps samples.json with every kick's phase and sensitivity and every frozen
point's noise.
