.subckt lna_match rfin g1 vss vssi

* BANDPASS PROTOTYPE
* Butterworth, n = 2, g1 = g2 = 1.414, scaled so that 0.8 and 2.4 GHz are the
* S11 = -10 dB points: Omega_edge^4 = 1/9, so g = 1.414 * 0.577 = 0.816.
* w0 = 2*pi*1.386 GHz (geometric centre), dw = 2*pi*1.6 GHz, R0 = 50 ohm.
* Shunt arm:  C1 = g/(R0*dw) = 1.62 pF, L1 = 1/(w0^2*C1) = 8.14 nH.
* Series arm: L = g*R0/dw = 4.06 nH, C = 1/(w0^2*L) = 3.25 pF.
* The series arm is Lg + Ls with Ct (Cgs + Cp of M1) behind the DC block,
* terminated by the real part gm1*Ls/Ct.
* With Cp of 1 pF, Ct came to about 3 pF at g1 and the real part to 30 to 40 ohm
* over the band, below the prototype's 50 ohm, much as a Chebyshev prototype would
* end. Cp is now 0.2 pF, to take up what the drawn M1 and the DC block's plate add
* at g1 and to lift gm1/Ct for the noise figure.
* The shunt arm and Ls return on vssi, whose 0.3 nH bond is shared by both: M1's source
* current, about gm1/(w*Ct) times the gate current, lifts vssi under the shunt arm and
* closes the low band edge. L1, C1, Lg and Ls were re-centred with that wire in the
* fixture by sweeping S11 at the four corners, and the noise figure and S21's ripple at
* the trimmed code. A larger Lg and C1 open the low edge again, but Lg's loss and the
* series resonance it lowers raise the noise figure at 2.4 GHz (0.5 dB at typ with Lg
* 5.4 nH), so Lg stops at 4.7 nH, with 6.2 nH of series arm (Lg, Ls and the wire) beside
* the 17 pF DC block.

* SHUNT ARM
XL1 rfin vssi coil l=9n
XC1 rfin vssi cap_cmim w=28u l=28u     ; 1.2 pF, 1.35 pF with pad and ESD

* SERIES ARM
XLg rfin lg coil l=4.7n
XCblk lg g1 cap_cmim w=75u l=75u      ; 17 pF DC block in two parts, part of the series arm's C; with the gate feed it sets a 90 ns bias time constant
XCblk2 lg g1 cap_cmim w=75u l=75u

* DC BLOCK BOTTOM PLATE
* The two MIMs' Metal5 plates face g1 and see the substrate through about 80 fF
* and 4 kohm of spreading resistance.
Cplate g1 plate 80f
Rplate plate vss 4k
.ends lna_match
