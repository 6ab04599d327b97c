//! Small-signal model of the two-stage Miller op-amp, as the hand formulas of pole splitting and as
//! a nodal model solved at s = jω. The nodal model holds the mirror node, the first-stage output
//! n1, the node between Rc and Cc, and VOUT. It gives the loop gain of the unity-gain follower, its
//! crossover and its phase margin, with signs chosen so that the gain from VINP to VOUT is positive
//! at DC and a single-pole loop has 90° of margin.

use std::ops::{Add, Div, Mul, Neg, Sub};

use crate::units::{Degrees, Farad, Hertz, Ohm, RadPerSec, Siemens};

/// The search for the crossover gives up above this frequency.
pub const CROSSOVER_LIMIT: Hertz = Hertz(100e9);

// Hand formulas

/// gm·rds of one stage, A1 = gm1·rds1 or A2 = gm6·rds2.
pub fn stage_gain(gm: Siemens, rds: Ohm) -> f64 {
    gm * rds
}

/// A1·A2.
pub fn total_gain(gm1: Siemens, rds1: Ohm, gm6: Siemens, rds2: Ohm) -> f64 {
    stage_gain(gm1, rds1) * stage_gain(gm6, rds2)
}

/// Output resistance of a stage from the gds of the two drains on its output, rds1 = 1/(gds2 + gds4).
pub fn output_resistance(gds_a: Siemens, gds_b: Siemens) -> Ohm {
    (gds_a + gds_b).inverse()
}

/// Pole 1/(C·rds) of one stage without compensation, ωp1 = 1/(C1·rds1) or ωp2 = 1/(C2·rds2), as in the
/// AC small-signal analysis of the two-stage op-amp in the reference "6. Operational Amplifiers (Part 1)".
pub fn stage_pole(rds: Ohm, c: Farad) -> RadPerSec {
    RadPerSec::of_rc(rds, c)
}

/// Miller-compensated dominant pole 1/(rds1·Cc·gm6·rds2).
pub fn dominant_pole(rds1: Ohm, cc: Farad, gm6: Siemens, rds2: Ohm) -> RadPerSec {
    RadPerSec(1.0 / (rds1.0 * cc.0 * stage_gain(gm6, rds2)))
}

/// Non-dominant pole gm6/(C1 + C2), for Cc well above C1·C2/(C1 + C2).
pub fn nondominant_pole(gm6: Siemens, c1: Farad, c2: Farad) -> RadPerSec {
    gm6 / (c1 + c2)
}

/// Non-dominant pole gm6·Cc/(C1·C2 + Cc·(C1 + C2)), that is gm6/(C1 + C2 + C1·C2/Cc).
pub fn nondominant_pole_full(gm6: Siemens, c1: Farad, c2: Farad, cc: Farad) -> RadPerSec {
    RadPerSec(gm6.0 * cc.0 / (c1.0 * c2.0 + cc.0 * (c1.0 + c2.0)))
}

/// The zero of the Cc–Rc branch, from 1/ωz = Cc·(Rc − 1/gm6).
#[derive(Copy, Clone, Debug, PartialEq)]
pub enum Zero {
    /// Rc < 1/gm6: a zero at s = +ωz, which adds phase lag.
    RightHalfPlane(RadPerSec),
    /// Rc = 1/gm6: the zero is at infinity.
    AtInfinity,
    /// Rc > 1/gm6: a zero at s = −ωz, which adds phase lead.
    LeftHalfPlane(RadPerSec),
}

impl Zero {
    /// The zero on the real axis of the s-plane in rad/s, positive in the right half-plane.
    pub fn location(self) -> Option<f64> {
        match self {
            Zero::RightHalfPlane(w) => Some(w.0),
            Zero::AtInfinity => None,
            Zero::LeftHalfPlane(w) => Some(-w.0),
        }
    }

    /// Phase that the zero adds at ω, negative for a right-half-plane zero.
    pub fn phase_at(self, w: RadPerSec) -> Degrees {
        match self {
            Zero::RightHalfPlane(z) => Degrees(-(w / z).atan().to_degrees()),
            Zero::AtInfinity => Degrees(0.0),
            Zero::LeftHalfPlane(z) => Degrees((w / z).atan().to_degrees()),
        }
    }
}

/// The zero for a given Rc, from the nulling-resistor section of the two-stage op-amp in the
/// reference "6. Operational Amplifiers (Part 1)" and its Appendix 1.
pub fn compensation_zero(gm6: Siemens, cc: Farad, rc: Ohm) -> Zero {
    // Within a part in 10^9 of gm6·Rc = 1, so that Rc = 1/gm6 in floating point lands on the boundary.
    let product = gm6 * rc;
    if (product - 1.0).abs() <= 1e-9 {
        return Zero::AtInfinity;
    }

    let offset = rc - gm6.inverse();
    let w = RadPerSec(1.0 / (cc.0 * offset.0.abs()));
    if offset.0 < 0.0 {
        Zero::RightHalfPlane(w)
    } else {
        Zero::LeftHalfPlane(w)
    }
}

/// Pole 1/(Rc·C1) that the nulling resistor adds.
pub fn rc_pole(rc: Ohm, c1: Farad) -> RadPerSec {
    RadPerSec::of_rc(rc, c1)
}

/// Mirror pole gm3/Cm.
pub fn mirror_pole(gm3: Siemens, cm: Farad) -> RadPerSec {
    gm3 / cm
}

/// Mirror zero 2·gm3/Cm, an octave above its pole.
pub fn mirror_zero(gm3: Siemens, cm: Farad) -> RadPerSec {
    mirror_pole(gm3, cm) * 2.0
}

/// Unity-gain frequency gm1/Cc.
pub fn unity_gain_estimate(gm1: Siemens, cc: Farad) -> RadPerSec {
    gm1 / cc
}

/// Phase margin 90° − atan(ωu/p2) of a loop with a dominant pole and one more pole p2.
pub fn two_pole_phase_margin(wu: RadPerSec, p2: RadPerSec) -> Degrees {
    Degrees(90.0 - (wu / p2).atan().to_degrees())
}

// Complex arithmetic

#[derive(Copy, Clone, Debug, PartialEq)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    fn norm(self) -> f64 {
        self.re.hypot(self.im)
    }

    /// The squared magnitude, which orders pivots as the magnitude does without a square root.
    fn norm_sqr(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;
    fn mul(self, k: f64) -> Complex {
        Complex::new(self.re * k, self.im * k)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let scale = other.re * other.re + other.im * other.im;
        Complex::new(
            (self.re * other.re + self.im * other.im) / scale,
            (self.im * other.re - self.re * other.im) / scale,
        )
    }
}

/// Solves a·x = b by Gaussian elimination with partial pivoting, None when a is singular.
fn solve<const N: usize>(mut a: [[Complex; N]; N], mut b: [Complex; N]) -> Option<[Complex; N]> {
    for column in 0..N {
        let pivot = (column..N)
            .max_by(|&i, &j| a[i][column].norm_sqr().total_cmp(&a[j][column].norm_sqr()))
            .unwrap_or(column);
        let size = a[pivot][column].norm_sqr();
        if size == 0.0 || !size.is_finite() {
            return None;
        }
        a.swap(column, pivot);
        b.swap(column, pivot);

        for row in column + 1..N {
            let factor = a[row][column] / a[column][column];
            for k in column..N {
                let term = factor * a[column][k];
                a[row][k] = a[row][k] - term;
            }
            b[row] = b[row] - factor * b[column];
        }
    }

    let mut x = [Complex::ZERO; N];
    for row in (0..N).rev() {
        let mut sum = b[row];
        for k in row + 1..N {
            sum = sum - a[row][k] * x[k];
        }
        x[row] = sum / a[row][row];
    }
    Some(x)
}

// Nodal model

const MIRROR: usize = 0;
const N1: usize = 1;
const BRANCH: usize = 2;
const OUT: usize = 3;
const TAIL: usize = 4;
const NODES: usize = 5;

/// Steps per decade of the crossover search and of the phase walk from DC.
const STEPS_PER_DECADE: f64 = 20.0;

/// The crossover in rad/s, or why the loop gain never falls through 1.
enum Crossing {
    At(f64),
    Missing(String),
}

/// The two-stage op-amp as a small-signal circuit. M4 mirrors M3 one to one, the tail current is
/// ideal and the input pair's gate capacitance is left out. The pair's sources meet at the tail
/// node, so a drain voltage common to M1 and M2 moves the tail instead of the drain currents.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct TwoStage {
    // first stage
    pub gm1: Siemens,
    /// Drain-gate transcapacitance of each pair device: its gate drives the drain with
    /// −s·cdg1·vg beside gm1·vgs, a right-half-plane zero at gm1/cdg1 that a long pair brings near
    /// the UGF.
    pub cdg1: Farad,
    /// M1, drain on the mirror node
    pub gds1: Siemens,
    /// M2, drain on n1
    pub gds2: Siemens,
    pub gds4: Siemens,
    pub gm3: Siemens,
    /// Drain-gate transcapacitance of M4: the mirror gate drives n1 with −s·cdg4·vg beside gm3.
    pub cdg4: Farad,
    /// Gate-drain overlap of M4, by which n1 moves the charge of the mirror gate.
    pub cgd4: Farad,
    /// Mirror node to ground: the diode M3, the gate of M4 and the drain capacitance there.
    pub cm: Farad,
    /// n1 to ground: the gate of M6 and the drains of M2, M4 and MP3.
    pub c1: Farad,

    // second stage
    pub gm6: Siemens,
    pub gds6: Siemens,
    pub gds7: Siemens,
    /// VOUT to ground: CL and the drains of M6, M7.
    pub c2: Farad,

    // compensation
    pub cc: Farad,
    pub rc: Ohm,
    /// Capacitance of Rc to VSS at each of its ends, n1 and the node before Cc.
    pub crc: Farad,
    /// Gate-drain overlap of M6, by which VOUT moves the charge of n1.
    pub cgd6: Farad,
    /// Drain-gate transcapacitance of M6, overlap included: n1 drives VOUT with −s·cdg6·vg beside
    /// gm6. The channel's share puts a right-half-plane zero near gm6/(cdg6 − cgd6), which costs
    /// more than a degree at the UGF.
    pub cdg6: Farad,

    // the parts of cm, c1 and c2 that return to VDD rather than VSS, for supply rejection
    pub cm_vdd: Farad,
    pub c1_vdd: Farad,
    pub c2_vdd: Farad,
}

impl TwoStage {
    pub fn rds1(&self) -> Ohm {
        output_resistance(self.gds2, self.gds4)
    }

    pub fn rds2(&self) -> Ohm {
        output_resistance(self.gds6, self.gds7)
    }

    /// Open-loop gain vout/vin at DC from the nodal model. This is A1·A2 to within gds4/(2·gm3),
    /// because the tail and the mirror node move a little with n1.
    pub fn dc_gain(&self) -> f64 {
        self.response(Complex::ZERO).re
    }

    /// Magnitude and phase of the follower's loop gain at ω. The phase is followed continuously
    /// from DC, where it is 0°, so it passes −180° instead of wrapping.
    pub fn loop_gain(&self, w: RadPerSec) -> (f64, Degrees) {
        let magnitude = self.response(Complex::new(0.0, w.0)).norm();
        (magnitude, Degrees(self.unwrapped_phase(w.0)))
    }

    /// Frequency at which the loop gain first falls through 1.
    pub fn ugf(&self) -> Result<Hertz, String> {
        match self.crossing()? {
            Crossing::At(w) => Ok(RadPerSec(w).cyclic()),
            Crossing::Missing(reason) => Err(reason),
        }
    }

    /// The crossover and the phase margin there, None where the loop gain never falls through 1.
    /// An error means that the model cannot be evaluated.
    pub fn crossover(&self) -> Result<Option<(Hertz, Degrees)>, String> {
        match self.crossing()? {
            Crossing::At(w) => {
                let (_, phase) = self.loop_gain(RadPerSec(w));
                Ok(Some((RadPerSec(w).cyclic(), Degrees(180.0 + phase.0))))
            }
            Crossing::Missing(_) => Ok(None),
        }
    }

    fn crossing(&self) -> Result<Crossing, String> {
        let dc = self.dc_gain();
        if !dc.is_finite() {
            return Err(format!(
                "the DC loop gain is {dc}, so the model cannot be evaluated"
            ));
        }
        if dc <= 1.0 {
            return Ok(Crossing::Missing(format!(
                "the DC loop gain {dc:.3} does not exceed 1, so there is no crossover"
            )));
        }

        let limit = CROSSOVER_LIMIT.angular().0;
        let step = 10f64.powf(1.0 / STEPS_PER_DECADE);
        let mut below = self.start_frequency();
        let gain_start = self.magnitude(below);
        if gain_start.is_nan() {
            return Err(format!(
                "the model cannot be evaluated at {below:.3e} rad/s"
            ));
        }
        if gain_start <= 1.0 {
            return Ok(Crossing::Missing(format!(
                "the loop gain is already {gain_start:.3} at {below:.3e} rad/s"
            )));
        }

        // bracket
        let mut above = below;
        loop {
            above *= step;
            if above > limit {
                let limit_ghz = CROSSOVER_LIMIT.0 / 1e9;
                return Ok(Crossing::Missing(format!(
                    "the loop gain does not fall through 1 below {limit_ghz} GHz"
                )));
            }
            let gain = self.magnitude(above);
            if !gain.is_finite() {
                return Err(format!(
                    "the model cannot be evaluated at {above:.3e} rad/s"
                ));
            }
            if gain < 1.0 {
                break;
            }
            below = above;
        }

        // bisect on a log scale
        for _ in 0..60 {
            let middle = (below * above).sqrt();
            if self.magnitude(middle) >= 1.0 {
                below = middle;
            } else {
                above = middle;
            }
            if above / below < 1.0 + 1e-9 {
                break;
            }
        }
        Ok(Crossing::At((below * above).sqrt()))
    }

    /// 180° plus the loop phase at the crossover.
    pub fn phase_margin(&self) -> Result<Degrees, String> {
        self.ugf_and_phase_margin().map(|(_, pm)| pm)
    }

    /// The crossover and the phase margin there, from one search.
    pub fn ugf_and_phase_margin(&self) -> Result<(Hertz, Degrees), String> {
        let fu = self.ugf()?;
        let (_, phase) = self.loop_gain(fu.angular());
        Ok((fu, Degrees(180.0 + phase.0)))
    }

    /// Supply rejection of the unity-gain follower at f in dB, |vdd/vout|, by nodal analysis with
    /// the output fed back to VINN. The PMOS devices M3, M4 and M6 have their sources on VDD, so a
    /// supply signal drives their drains through gm and gds and through the capacitances that
    /// return to VDD. The mirror node and n1 both follow VDD, which the pair's common tail
    /// rejects, and Cc carries n1's swing to VOUT, so well below the UGF this comes to
    /// 20·log10(gm1/(2π·f·Cc)).
    pub fn psrr_follower_db(&self, f: Hertz) -> f64 {
        let s = Complex::new(0.0, f.angular().0);
        let mut y = self.admittance(s);

        // closed loop: M1's gate is VOUT, M2's gate stays at VINP
        y[MIRROR][OUT] = y[MIRROR][OUT] + Complex::real(self.gm1.0) - s * self.cdg1.0;
        y[TAIL][OUT] = y[TAIL][OUT] - Complex::real(self.gm1.0);

        // VDD on the PMOS sources and wells
        let mut j = [Complex::ZERO; NODES];
        j[MIRROR] = Complex::real(self.gm3.0) + s * self.cm_vdd.0;
        j[N1] = Complex::real((self.gm3 + self.gds4).0) + s * self.c1_vdd.0;
        j[OUT] = Complex::real((self.gm6 + self.gds6).0) + s * self.c2_vdd.0;
        match solve(y, j) {
            Some(v) => -20.0 * v[OUT].norm().log10(),
            None => f64::NAN,
        }
    }

    /// Nodal admittance matrix at complex frequency s, currents leaving each node.
    fn admittance(&self, s: Complex) -> [[Complex; NODES]; NODES] {
        let mut y = [[Complex::ZERO; NODES]; NODES];
        let capacitor = |c: Farad| s * c.0;

        // mirror node: diode M3 and Cm
        y[MIRROR][MIRROR] = Complex::real(self.gm3.0) + capacitor(self.cm);

        // n1: M4's output conductance and C1
        y[N1][N1] = Complex::real(self.gds4.0) + capacitor(self.c1);

        // M4: its gate on the mirror node, its drain on n1
        y[N1][MIRROR] = Complex::real(self.gm3.0) - capacitor(self.cdg4);
        y[MIRROR][N1] = -capacitor(self.cgd4);

        // pair: drain current gm1·(vg − vtail) + gds·(vdrain − vtail), the gate driven from outside
        for (drain, gds) in [(MIRROR, self.gds1), (N1, self.gds2)] {
            let conductance = Complex::real(gds.0);
            let through = Complex::real((self.gm1 + gds).0);
            y[drain][drain] = y[drain][drain] + conductance;
            y[drain][TAIL] = y[drain][TAIL] - through;
            y[TAIL][TAIL] = y[TAIL][TAIL] + through;
            y[TAIL][drain] = y[TAIL][drain] - conductance;
        }

        // VOUT: output conductance and C2
        y[OUT][OUT] = Complex::real((self.gds6 + self.gds7).0) + capacitor(self.c2);

        // M6 drain current out of VOUT
        y[OUT][N1] = Complex::real(self.gm6.0);

        // M6's charges between n1 and VOUT, which are not reciprocal
        y[N1][N1] = y[N1][N1] + capacitor(self.cgd6);
        y[N1][OUT] = y[N1][OUT] - capacitor(self.cgd6);
        y[OUT][OUT] = y[OUT][OUT] + capacitor(self.cgd6);
        y[OUT][N1] = y[OUT][N1] - capacitor(self.cdg6);

        // Cc and Rc
        if self.rc.0 == 0.0 {
            // Without Rc the branch node merges into n1, so it is left tied to ground here.
            stamp(&mut y, N1, OUT, capacitor(self.cc));
            y[N1][N1] = y[N1][N1] + capacitor(self.crc * 2.0);
            y[BRANCH][BRANCH] = Complex::real(1.0);
        } else {
            stamp(&mut y, N1, BRANCH, Complex::real(self.rc.inverse().0));
            stamp(&mut y, BRANCH, OUT, capacitor(self.cc));
            y[N1][N1] = y[N1][N1] + capacitor(self.crc);
            y[BRANCH][BRANCH] = y[BRANCH][BRANCH] + capacitor(self.crc);
        }
        y
    }

    /// Currents injected by the pair for vin = 1 V, half on each gate. M2 (VINP) drives n1 and M1
    /// (VINN) drives the mirror; the gates' shares into the tail cancel.
    fn excitation(&self, s: Complex) -> [Complex; NODES] {
        let half = (Complex::real(self.gm1.0) - s * self.cdg1.0) * 0.5;
        let mut j = [Complex::ZERO; NODES];
        j[MIRROR] = half;
        j[N1] = Complex::ZERO - half;
        j
    }

    /// vout/vin at complex frequency s, NaN where the circuit has no solution.
    fn response(&self, s: Complex) -> Complex {
        match solve(self.admittance(s), self.excitation(s)) {
            Some(v) => v[OUT],
            None => Complex::new(f64::NAN, f64::NAN),
        }
    }

    fn magnitude(&self, w: f64) -> f64 {
        self.response(Complex::new(0.0, w)).norm()
    }

    fn raw_phase(&self, w: f64) -> f64 {
        self.response(Complex::new(0.0, w)).arg().to_degrees()
    }

    /// A frequency well below every pole, where the phase walk starts.
    fn start_frequency(&self) -> f64 {
        let candidates = [
            dominant_pole(self.rds1(), self.cc + self.cgd6, self.gm6, self.rds2()).0,
            stage_pole(self.rds1(), self.c1).0,
            stage_pole(self.rds2(), self.c2).0,
            mirror_pole(self.gm3, self.cm).0,
        ];
        let lowest = candidates
            .into_iter()
            .filter(|w| w.is_finite() && *w > 0.0)
            .fold(f64::INFINITY, f64::min);
        if lowest.is_finite() {
            lowest * 1e-3
        } else {
            1.0
        }
    }

    fn unwrapped_phase(&self, w: f64) -> f64 {
        let start = self.start_frequency();
        let mut phase = self.raw_phase(start.min(w));
        if w <= start {
            return phase;
        }

        let decades = (w / start).log10();
        let steps = (decades * STEPS_PER_DECADE).ceil().max(1.0) as usize;
        let mut previous = start;
        for k in 1..=steps {
            let next = if k == steps {
                w
            } else {
                start * 10f64.powf(decades * k as f64 / steps as f64)
            };
            phase = self.follow_phase(previous, phase, next, 0);
            previous = next;
        }
        phase
    }

    /// Carries the phase from `from` to `to`, halving the step while the phase moves more than 20°.
    fn follow_phase(&self, from: f64, phase: f64, to: f64, depth: u32) -> f64 {
        let step = wrap_degrees(self.raw_phase(to) - phase);
        if step.abs() > 20.0 && depth < 40 {
            let middle = (from * to).sqrt();
            let halfway = self.follow_phase(from, phase, middle, depth + 1);
            return self.follow_phase(middle, halfway, to, depth + 1);
        }
        phase + step
    }
}

/// Adds an admittance between two nodes.
fn stamp(y: &mut [[Complex; NODES]; NODES], a: usize, b: usize, value: Complex) {
    y[a][a] = y[a][a] + value;
    y[b][b] = y[b][b] + value;
    y[a][b] = y[a][b] - value;
    y[b][a] = y[b][a] - value;
}

/// An angle folded into (−180°, 180°].
fn wrap_degrees(angle: f64) -> f64 {
    let folded = angle.rem_euclid(360.0);
    if folded > 180.0 {
        folded - 360.0
    } else {
        folded
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn relative_error(value: f64, expected: f64) -> f64 {
        ((value - expected) / expected).abs()
    }

    /// Determinant by elimination, whose roots in s are the natural frequencies of the circuit.
    fn determinant<const N: usize>(mut a: [[Complex; N]; N]) -> Complex {
        let mut product = Complex::real(1.0);
        for column in 0..N {
            let pivot = (column..N)
                .max_by(|&i, &j| a[i][column].norm().total_cmp(&a[j][column].norm()))
                .unwrap();
            if pivot != column {
                a.swap(column, pivot);
                product = -product;
            }
            if a[column][column].norm() == 0.0 {
                return Complex::ZERO;
            }
            product = product * a[column][column];
            for row in column + 1..N {
                let factor = a[row][column] / a[column][column];
                for k in column..N {
                    let term = factor * a[column][k];
                    a[row][k] = a[row][k] - term;
                }
            }
        }
        product
    }

    /// Real poles of the nodal model, as sign changes of det Y(−σ), lowest first.
    fn real_poles(model: &TwoStage) -> Vec<f64> {
        let value = |sigma: f64| determinant(model.admittance(Complex::real(-sigma))).re;
        let mut poles = Vec::new();
        let step = 10f64.powf(1.0 / 200.0);
        let mut low = 1.0;
        let mut value_low = value(low);
        while low < 1e14 {
            let high = low * step;
            let value_high = value(high);
            if value_low.signum() != value_high.signum() {
                let (mut a, mut b) = (low, high);
                for _ in 0..100 {
                    let middle = (a * b).sqrt();
                    if value(middle).signum() == value_low.signum() {
                        a = middle;
                    } else {
                        b = middle;
                    }
                }
                poles.push((a * b).sqrt());
            }
            low = high;
            value_low = value_high;
        }
        poles
    }

    /// A1 = A2 = 100, Cc = 0.5 pF into 1 pF, the mirror and Rc·C1 far above the crossover.
    fn well_split() -> TwoStage {
        TwoStage {
            gm1: Siemens(100e-6),
            cdg1: Farad(0.0),
            gds1: Siemens(0.5e-6),
            gds2: Siemens(0.5e-6),
            gds4: Siemens(0.5e-6),
            gm3: Siemens(100e-6),
            cdg4: Farad(0.0),
            cgd4: Farad(0.0),
            cm: Farad(10e-15),
            c1: Farad(20e-15),
            gm6: Siemens(1e-3),
            gds6: Siemens(5e-6),
            gds7: Siemens(5e-6),
            c2: Farad(1e-12),
            cc: Farad(0.5e-12),
            rc: Ohm(1e3),
            crc: Farad(0.0),
            cgd6: Farad(0.0),
            cdg6: Farad(0.0),
            cm_vdd: Farad(0.0),
            c1_vdd: Farad(0.0),
            c2_vdd: Farad(0.0),
        }
    }

    /// Every pole but the dominant one at least 500 times above gm1/Cc.
    fn single_pole() -> TwoStage {
        TwoStage {
            gm1: Siemens(100e-6),
            cdg1: Farad(0.0),
            gds1: Siemens(0.5e-6),
            gds2: Siemens(0.5e-6),
            gds4: Siemens(0.5e-6),
            gm3: Siemens(1e-3),
            cdg4: Farad(0.0),
            cgd4: Farad(0.0),
            cm: Farad(1e-15),
            c1: Farad(1e-15),
            gm6: Siemens(10e-3),
            gds6: Siemens(50e-6),
            gds7: Siemens(50e-6),
            c2: Farad(0.1e-12),
            cc: Farad(1e-12),
            rc: Ohm(100.0),
            crc: Farad(0.0),
            cgd6: Farad(0.0),
            cdg6: Farad(0.0),
            cm_vdd: Farad(0.0),
            c1_vdd: Farad(0.0),
            c2_vdd: Farad(0.0),
        }
    }

    #[test]
    fn formulas() {
        let rds1 = output_resistance(Siemens(0.5e-6), Siemens(0.5e-6));
        assert!(relative_error(rds1.0, 1e6) < 1e-12);
        assert!(
            relative_error(
                total_gain(Siemens(100e-6), rds1, Siemens(1e-3), Ohm(1e5)),
                1e4
            ) < 1e-12
        );
        assert!(
            relative_error(
                dominant_pole(rds1, Farad(0.5e-12), Siemens(1e-3), Ohm(1e5)).0,
                2e4
            ) < 1e-12
        );
        assert!(
            relative_error(
                nondominant_pole(Siemens(1e-3), Farad(0.1e-12), Farad(0.9e-12)).0,
                1e9
            ) < 1e-12
        );

        let full =
            nondominant_pole_full(Siemens(1e-3), Farad(0.1e-12), Farad(0.9e-12), Farad(1e-12));
        assert!(relative_error(full.0, 1e-3 / 1.09e-12) < 1e-12);
        let large_cc =
            nondominant_pole_full(Siemens(1e-3), Farad(0.1e-12), Farad(0.9e-12), Farad(1e-6));
        assert!(relative_error(large_cc.0, 1e9) < 1e-6);

        assert!(relative_error(rc_pole(Ohm(2e3), Farad(50e-15)).0, 1e10) < 1e-12);
        assert!(relative_error(mirror_pole(Siemens(100e-6), Farad(20e-15)).0, 5e9) < 1e-12);
        assert!(relative_error(mirror_zero(Siemens(100e-6), Farad(20e-15)).0, 1e10) < 1e-12);
        assert!(relative_error(unity_gain_estimate(Siemens(100e-6), Farad(1e-12)).0, 1e8) < 1e-12);
        assert!((two_pole_phase_margin(RadPerSec(1.0), RadPerSec(1.0)).0 - 45.0).abs() < 1e-12);
    }

    #[test]
    fn zero_just_below_the_boundary_is_in_the_right_half_plane() {
        let gm6 = Siemens(1e-3);
        let cc = Farad(1e-12);
        let zero = compensation_zero(gm6, cc, Ohm(999.0));
        assert!(matches!(zero, Zero::RightHalfPlane(_)), "{zero:?}");
        assert!(relative_error(zero.location().unwrap(), 1.0 / (1e-12 * 1.0)) < 1e-9);
        assert!(zero.phase_at(RadPerSec(1e12)).0 < -44.0);
    }

    #[test]
    fn zero_just_above_the_boundary_is_in_the_left_half_plane() {
        let zero = compensation_zero(Siemens(1e-3), Farad(1e-12), Ohm(1001.0));
        assert!(matches!(zero, Zero::LeftHalfPlane(_)), "{zero:?}");
        assert!(relative_error(zero.location().unwrap(), -1e12) < 1e-9);
        assert!(zero.phase_at(RadPerSec(1e12)).0 > 44.0);
    }

    #[test]
    fn zero_on_the_boundary_is_at_infinity() {
        let gm6 = Siemens(1.3e-3);
        let zero = compensation_zero(gm6, Farad(1e-12), gm6.inverse());
        assert_eq!(zero, Zero::AtInfinity);
        assert_eq!(zero.location(), None);
        assert_eq!(zero.phase_at(RadPerSec(1e9)).0, 0.0);
    }

    #[test]
    fn zero_crosses_from_the_right_half_plane_to_the_left_as_rc_rises() {
        let gm6 = Siemens(1e-3);
        let cc = Farad(1e-12);
        let ratio = gm6 / cc;

        let at_zero_rc = compensation_zero(gm6, cc, Ohm(0.0));
        assert!(relative_error(at_zero_rc.location().unwrap(), ratio.0) < 1e-12);
        let at_twice = compensation_zero(gm6, cc, gm6.inverse() * 2.0);
        assert!(relative_error(at_twice.location().unwrap(), -ratio.0) < 1e-12);

        let mut previous: Option<Zero> = None;
        for step in 0..=400 {
            let rc = gm6.inverse() * (step as f64 / 100.0);
            let zero = compensation_zero(gm6, cc, rc);
            match (step.cmp(&100), zero) {
                (std::cmp::Ordering::Less, Zero::RightHalfPlane(_)) => {}
                (std::cmp::Ordering::Equal, Zero::AtInfinity) => {}
                (std::cmp::Ordering::Greater, Zero::LeftHalfPlane(_)) => {}
                (_, other) => panic!("Rc = {} Ohm gave {other:?}", rc.0),
            }

            // up the right half-plane, then down the left from −∞
            if let (Some(Zero::RightHalfPlane(before)), Zero::RightHalfPlane(now)) =
                (previous, zero)
            {
                assert!(now.0 > before.0);
            }
            if let (Some(Zero::LeftHalfPlane(before)), Zero::LeftHalfPlane(now)) = (previous, zero)
            {
                assert!(now.0 < before.0);
            }
            previous = Some(zero);
        }
    }

    #[test]
    fn nodal_model_vanishes_at_the_formula_zero() {
        let base = well_split();
        for factor in [0.0, 0.5, 1.5, 2.0] {
            let model = TwoStage {
                rc: base.gm6.inverse() * factor,
                ..base
            };
            let location = compensation_zero(model.gm6, model.cc, model.rc)
                .location()
                .unwrap();
            let at_zero = model.response(Complex::real(location)).norm();
            let nearby = model.response(Complex::real(location * 1.1)).norm();
            assert!(
                at_zero < 1e-9 * model.dc_gain(),
                "Rc = {factor}/gm6: |A| = {at_zero}"
            );
            assert!(nearby > 1e3 * at_zero);
        }
    }

    #[test]
    fn dc_gain_is_a1_times_a2_less_the_mirror_share() {
        let model = well_split();
        let hand = total_gain(model.gm1, model.rds1(), model.gm6, model.rds2());
        assert!(relative_error(hand, 1e4) < 1e-12);

        // M1 and M2 alike on an ideal tail: A1 = gm1/(gds2 + gds4 + gds2·gds4/(2·gm3))
        let (gds2, gds4, gm3) = (model.gds2.0, model.gds4.0, model.gm3.0);
        let a1 = model.gm1.0 / (gds2 + gds4 + gds2 * gds4 / (2.0 * gm3));
        let expected = a1 * stage_gain(model.gm6, model.rds2());
        assert!(relative_error(model.dc_gain(), expected) < 1e-9);
        assert!(relative_error(model.dc_gain(), hand) < gds4 / (2.0 * gm3));

        let (magnitude, phase) = model.loop_gain(RadPerSec(1.0));
        assert!(relative_error(magnitude, model.dc_gain()) < 1e-6);
        assert!(phase.0.abs() < 0.01);
    }

    #[test]
    fn single_pole_loop_has_90_degrees() {
        let model = single_pole();
        let pm = model.phase_margin().unwrap();
        assert!((pm.0 - 90.0).abs() < 0.5, "PM {pm}");
    }

    #[test]
    fn ugf_is_gm1_over_cc_when_the_other_poles_are_far() {
        let model = single_pole();
        let ugf = model.ugf().unwrap();
        let estimate = unity_gain_estimate(model.gm1, model.cc).cyclic();
        assert!(
            relative_error(ugf.0, estimate.0) < 0.02,
            "{ugf} against {estimate}"
        );
        let (magnitude, _) = model.loop_gain(ugf.angular());
        assert!((magnitude - 1.0).abs() < 1e-6);
    }

    #[test]
    fn two_pole_loop_matches_the_closed_form() {
        // p2 about twice gm1/Cc, with the zero at infinity and Rc·C1 and the mirror far above
        let mut model = single_pole();
        model.gm6 = Siemens(0.2e-3);
        model.gds6 = Siemens(1e-6);
        model.gds7 = Siemens(1e-6);
        model.c2 = Farad(1e-12);
        model.rc = model.gm6.inverse();

        let p2 = nondominant_pole_full(model.gm6, model.c1, model.c2, model.cc);
        let wu = model.ugf().unwrap().angular();
        assert!(p2.0 > 1e3 * dominant_pole(model.rds1(), model.cc, model.gm6, model.rds2()).0);
        assert!(wu / p2 > 0.3 && wu / p2 < 0.7, "ωu/p2 = {}", wu / p2);

        let pm = model.phase_margin().unwrap();
        let expected = two_pole_phase_margin(wu, p2);
        assert!(
            (pm.0 - expected.0).abs() < 1.0,
            "PM {pm}, closed form {expected}"
        );
    }

    #[test]
    fn nodal_poles_agree_with_the_formulas() {
        for rc in [Ohm(0.0), Ohm(1e3)] {
            let model = TwoStage { rc, ..well_split() };
            let poles = real_poles(&model);
            assert!(poles.len() >= 2, "Rc = {rc}: poles {poles:?}");

            let p1 = dominant_pole(model.rds1(), model.cc, model.gm6, model.rds2());
            let p2 = nondominant_pole(model.gm6, model.c1, model.c2);
            assert!(
                relative_error(poles[0], p1.0) < 0.1,
                "Rc = {rc}: {} against {}",
                poles[0],
                p1.0
            );
            assert!(
                relative_error(poles[1], p2.0) < 0.1,
                "Rc = {rc}: {} against {}",
                poles[1],
                p2.0
            );
        }
    }

    #[test]
    fn phase_is_continuous_past_minus_180() {
        let model = TwoStage {
            rc: Ohm(0.0),
            ..well_split()
        };
        let (_, phase) = model.loop_gain(RadPerSec(1e12));
        assert!(phase.0 < -180.0, "{phase}");

        let mut previous = 0.0;
        for k in 0..=60 {
            let w = 10f64.powf(2.0 + k as f64 * 0.2);
            let (_, phase) = model.loop_gain(RadPerSec(w));
            assert!((phase.0 - previous).abs() < 90.0, "jump at {w:.3e} rad/s");
            previous = phase.0;
        }
    }

    #[test]
    fn right_half_plane_zero_costs_phase_margin() {
        let base = well_split();
        let fault = TwoStage {
            rc: base.gm6.inverse() * 0.5,
            ..base
        };
        let nominal = TwoStage {
            rc: base.gm6.inverse() * 2.0,
            ..base
        };
        let pm_fault = fault.phase_margin().unwrap();
        let pm_nominal = nominal.phase_margin().unwrap();
        assert!(
            pm_fault.0 + 5.0 < pm_nominal.0,
            "{pm_fault} against {pm_nominal}"
        );
    }

    #[test]
    fn search_without_crossing_is_an_error() {
        let too_little_gain = TwoStage {
            gm1: Siemens(1e-9),
            cdg1: Farad(0.0),
            ..well_split()
        };
        assert!(too_little_gain.dc_gain() < 1.0);
        assert!(too_little_gain.ugf().is_err());
        assert!(too_little_gain.phase_margin().is_err());
        assert_eq!(too_little_gain.crossover(), Ok(None));

        let no_capacitance = TwoStage {
            cm: Farad(0.0),
            c1: Farad(0.0),
            c2: Farad(0.0),
            cc: Farad(0.0),
            cgd6: Farad(0.0),
            ..well_split()
        };
        let error = no_capacitance.ugf().unwrap_err();
        assert!(error.contains("100 GHz"), "{error}");
        assert_eq!(no_capacitance.crossover(), Ok(None));
    }

    #[test]
    fn a_model_that_cannot_be_evaluated_is_an_error_not_a_missing_crossover() {
        let broken = TwoStage {
            gm6: Siemens(f64::NAN),
            ..well_split()
        };
        assert!(broken.crossover().is_err());
        assert!(broken.ugf().is_err());
        assert!(well_split().crossover().unwrap().is_some());
    }

    #[test]
    fn follower_supply_rejection_follows_fu_over_f() {
        // M6's gds made negligible, so n1 following VDD through Cc is the only path left
        let model = TwoStage {
            gds6: Siemens(1e-9),
            ..single_pole()
        };
        let fu = unity_gain_estimate(model.gm1, model.cc).cyclic();
        let at = |f: Hertz| model.psrr_follower_db(f);
        assert!((at(fu / 100.0) - 40.0).abs() < 0.5, "{}", at(fu / 100.0));
        assert!((at(fu / 10.0) - 20.0).abs() < 0.5, "{}", at(fu / 10.0));
        // a conductance from VDD to VOUT only lowers the rejection
        let leaky = TwoStage {
            gds6: Siemens(50e-6),
            ..model
        };
        assert!(leaky.psrr_follower_db(fu / 100.0) < at(fu / 100.0));
    }

    /// A core sized for the locked specification, at tt and rounded.
    fn sized_core() -> TwoStage {
        TwoStage {
            gm1: Siemens(100e-6),
            cdg1: Farad(94e-15),
            gds1: Siemens(2.7e-6),
            gds2: Siemens(2.8e-6),
            gds4: Siemens(1.0e-6),
            gm3: Siemens(91e-6),
            cdg4: Farad(11e-15),
            cgd4: Farad(4e-15),
            cm: Farad(88e-15),
            c1: Farad(142e-15),
            gm6: Siemens(384e-6),
            gds6: Siemens(2.6e-6),
            gds7: Siemens(4.3e-6),
            c2: Farad(1.19e-12),
            cc: Farad(0.6e-12),
            rc: Ohm(13.2e3),
            crc: Farad(3.7e-15),
            cgd6: Farad(15e-15),
            cdg6: Farad(42e-15),
            cm_vdd: Farad(85e-15),
            c1_vdd: Farad(130e-15),
            c2_vdd: Farad(7e-15),
        }
    }

    #[test]
    fn supply_rejection_of_the_sized_core_is_gm1_over_2_pi_f_cc() {
        // Cgd6, the ground share of C1 and the swing of the mirror node and of M6's gate add a
        // few tenths of a dB below the formula; a factor of 2 is 6 dB and a swapped sense 57 dB
        let model = sized_core();
        let f = Hertz(1e6);
        let hand = 20.0 * (model.gm1.0 / (2.0 * std::f64::consts::PI * f.0 * model.cc.0)).log10();
        let psrr = model.psrr_follower_db(f);
        assert!((hand - 28.47).abs() < 0.01);
        assert!(psrr < hand && psrr > hand - 1.0, "{psrr} against {hand}");
    }

    #[test]
    fn the_transcapacitances_of_m4_and_m6_are_not_reciprocal() {
        let model = sized_core();
        let w = 2e8;
        let y = model.admittance(Complex::new(0.0, w));
        let close = |a: Complex, b: Complex| (a - b).norm() < 1e-12 * b.norm().max(1e-6);
        assert!(close(
            y[OUT][N1],
            Complex::new(model.gm6.0, -w * model.cdg6.0)
        ));
        assert!(close(y[N1][OUT], Complex::new(0.0, -w * model.cgd6.0)));
        assert!(close(
            y[N1][MIRROR],
            Complex::new(model.gm3.0, -w * model.cdg4.0)
        ));
        assert!(close(y[MIRROR][N1], Complex::new(0.0, -w * model.cgd4.0)));
    }

    #[test]
    fn the_channel_share_of_m6_and_the_rppd_cost_phase_margin() {
        // a right-half-plane zero at gm6/(cdg6 - cgd6) and a pole of Rc against its own
        // capacitance each take about atan(wu/w) at the crossover
        let model = sized_core();
        let pm = model.phase_margin().unwrap().0;
        let wu = model.ugf().unwrap().angular().0;

        let reciprocal = TwoStage {
            cdg6: model.cgd6,
            ..model
        };
        let zero = model.gm6.0 / (model.cdg6.0 - model.cgd6.0);
        let hand = (wu / zero).atan().to_degrees();
        let lost = reciprocal.phase_margin().unwrap().0 - pm;
        assert!(
            lost > 0.5 * hand && lost < 2.0 * hand,
            "{lost} deg against {hand} deg"
        );

        let bare = TwoStage {
            crc: Farad(0.0),
            ..model
        };
        let pole = 1.0 / (model.rc.0 * model.crc.0);
        let hand = (wu / pole).atan().to_degrees();
        let lost = bare.phase_margin().unwrap().0 - pm;
        assert!(
            lost > 0.5 * hand && lost < 2.0 * hand,
            "{lost} deg against {hand} deg"
        );
    }

    #[test]
    fn the_common_tail_rejects_the_pair_drain_conductance() {
        // both pair drains follow VDD, so equal gds1 and gds2 mostly move the tail
        let f = Hertz(1e6);
        let pair = |gds1: f64, gds2: f64| {
            TwoStage {
                gds1: Siemens(gds1),
                gds2: Siemens(gds2),
                ..sized_core()
            }
            .psrr_follower_db(f)
        };
        let stiff = pair(0.1e-6, 0.1e-6);
        let both = pair(3e-6, 3e-6);
        let one_sided = pair(0.0, 3e-6);
        assert!((stiff - both).abs() < 0.3, "{stiff} against {both}");
        assert!(stiff - one_sided > 1.5, "{stiff} against {one_sided}");
    }

    #[test]
    fn wrap_keeps_half_open_interval() {
        assert_eq!(wrap_degrees(190.0), -170.0);
        assert_eq!(wrap_degrees(-190.0), 170.0);
        assert_eq!(wrap_degrees(180.0), 180.0);
        assert_eq!(wrap_degrees(-180.0), 180.0);
    }
}
