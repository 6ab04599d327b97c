//! A second simulation of the sizing's predictions: the sized two-stage core at tt in ngspice,
//! with an ideal current into the bias diode, its follower loop broken at the inverting input.
//!
//! The loop gain comes from Middlebrook's double injection at VINN: a voltage in series between
//! VOUT and VINN, then a current into VINN, combined as T = (Tv·Ti − 1)/(Tv + Ti + 2). A voltage
//! injection alone reads the loop gain high here, because the output's impedance near the UGF is
//! not small beside that of the input pair's gate. The gain, the UGF, the phase margin and the
//! supply current of the stages are read back and set beside the model's figures.

use std::fmt::Write;
use std::path::Path;

use crate::spec::Corner;

use super::Sized;

/// Figures of the simulated core.
#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub gain_db: f64,
    pub ugf_mhz: f64,
    pub pm_deg: f64,
    /// Supply current of the two stages, the ideal bias branch left out.
    pub stage_current_ua: f64,
    /// Follower's rejection of an AC signal on VDD at 1 MHz, |vdd/vout| in dB.
    pub psrr_1mhz_db: f64,
}

fn instance(text: &mut String, name: &str, nets: &str, device: &super::Device) {
    let _ = writeln!(
        text,
        "X{name} {nets} {} w={:.4}u l={:.4}u ng={}",
        device.model(),
        device.width_um(),
        device.length.um(),
        device.fingers
    );
}

/// The deck of the sized core at a corner, which writes ac.txt and op.txt into its folder.
pub fn deck(sized: &Sized, corner: &Corner) -> Result<String, String> {
    let vcm = corner.vcm()?.0;
    let cload = corner.cload()?.0;
    let section = corner.mos_lib_section()?;
    let mut text = String::new();
    let _ = writeln!(text, "sized two-stage core, loop broken at VINN");
    let _ = writeln!(text, ".lib cornerMOSlv.lib {section}");
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, "VDD vdd 0 dc {} ac 0", corner.vdd);
    let _ = writeln!(text, "VINP inp 0 {vcm}");
    let _ = writeln!(text, "IBIAS vdd nbias {:.6e}", sized.core_narrow.current.0);
    instance(&mut text, "MB1", "nbias nbias 0 0", &sized.core_narrow);
    instance(&mut text, "M1", "mir inn tail 0", &sized.pair);
    instance(&mut text, "M2", "n1 inp tail 0", &sized.pair);
    instance(&mut text, "M3", "mir mir vdd vdd", &sized.mirror);
    instance(&mut text, "M4", "n1 mir vdd vdd", &sized.mirror);
    instance(&mut text, "M5", "tail nbias 0 0", &sized.tail);
    instance(&mut text, "M6", "out n1 vdd vdd", &sized.stage2);
    instance(&mut text, "M7", "out nbias 0 0", &sized.sink);
    let _ = writeln!(text, "RC n1 x {:.6e}", sized.rc.0);
    let _ = writeln!(text, "CC x out {:.6e}", sized.cc.0);
    let _ = writeln!(text, "CL out 0 {cload:.6e}");
    let _ = writeln!(text, "VINJ inn out dc 0 ac 1");
    let _ = writeln!(text, "IINJ 0 inn dc 0 ac 0");
    let _ = writeln!(text, ".control");
    let _ = writeln!(text, "set num_threads=1");
    let _ = writeln!(text, "op");
    let _ = writeln!(
        text,
        "let stage_current = -i(VDD) - {:.6e}",
        sized.core_narrow.current.0
    );
    let _ = writeln!(text, "print stage_current > op.txt");
    let _ = writeln!(text, "ac dec 100 1 10G");
    let _ = writeln!(text, "let tv = -v(out) / v(inn)");
    let _ = writeln!(text, "alter @VINJ[acmag]=0");
    let _ = writeln!(text, "alter @IINJ[acmag]=1");
    let _ = writeln!(text, "ac dec 100 1 10G");
    // the injected current splits into VINJ toward VOUT and into the gate at VINN
    let _ = writeln!(text, "let toward_out = ac2.i(vinj)");
    let _ = writeln!(text, "let ti = toward_out / (1 - toward_out)");
    let _ = writeln!(text, "let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)");
    let _ = writeln!(text, "wrdata ac.txt real(loop) imag(loop)");
    // the follower closed again, with the AC signal on VDD
    let _ = writeln!(text, "alter @IINJ[acmag]=0");
    let _ = writeln!(text, "alter @VDD[acmag]=1");
    let _ = writeln!(text, "ac lin 1 1e6 1e6");
    let _ = writeln!(text, "let psrr_1mhz = -db(v(out))");
    let _ = writeln!(text, "print psrr_1mhz > psrr.txt");
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    Ok(text)
}

/// Reads `wrdata` output of frequency, real and imaginary part, and finds gain, UGF and PM.
pub fn parse_loop(text: &str) -> Result<(f64, f64, f64), String> {
    let mut points = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        let values: Result<Vec<f64>, _> = fields.iter().map(|f| f.parse::<f64>()).collect();
        let values =
            values.map_err(|_| format!("ac.txt line {}: not numbers: {line}", number + 1))?;
        // wrdata repeats the frequency before each column
        if values.len() != 4 || values.iter().any(|v| !v.is_finite()) {
            return Err(format!(
                "ac.txt line {}: expected four numbers: {line}",
                number + 1
            ));
        }
        points.push((values[0], values[1], values[3]));
    }
    if points.len() < 2 {
        return Err("ac.txt holds no sweep".to_string());
    }
    let magnitude = |p: &(f64, f64, f64)| (p.1 * p.1 + p.2 * p.2).sqrt();
    let gain_db = 20.0 * magnitude(&points[0]).log10();
    let mut phase = Vec::with_capacity(points.len());
    let mut previous: f64 = 0.0;
    for (k, point) in points.iter().enumerate() {
        let mut angle = point.2.atan2(point.1).to_degrees();
        if k > 0 {
            while angle - previous > 180.0 {
                angle -= 360.0;
            }
            while angle - previous < -180.0 {
                angle += 360.0;
            }
        }
        previous = angle;
        phase.push(angle);
    }
    for k in 1..points.len() {
        let (before, after) = (magnitude(&points[k - 1]), magnitude(&points[k]));
        if before >= 1.0 && after < 1.0 {
            let t = before.log10() / (before.log10() - after.log10());
            let frequency = 10f64.powf(
                points[k - 1].0.log10() + t * (points[k].0.log10() - points[k - 1].0.log10()),
            );
            let angle = phase[k - 1] + t * (phase[k] - phase[k - 1]);
            return Ok((gain_db, frequency / 1e6, 180.0 + angle));
        }
    }
    Err("the loop gain does not fall through 1 in the sweep".to_string())
}

/// Reads a `print NAME > FILE` line, `NAME = number`.
pub fn parse_printed(text: &str, name: &str) -> Result<f64, String> {
    crate::bench::figures(text)?
        .get(name)
        .copied()
        .ok_or_else(|| format!("no {name} was printed"))
}

/// Runs the deck in `folder` with the kit's .spiceinit beside it.
pub fn simulate(
    sized: &Sized,
    corner: &Corner,
    folder: &Path,
    pdk_root: &Path,
) -> Result<Simulated, String> {
    std::fs::create_dir_all(folder)
        .map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    std::fs::write(folder.join("core.sp"), deck(sized, corner)?)
        .map_err(|e| format!("cannot write the deck: {e}"))?;
    for name in ["ac.txt", "op.txt", "psrr.txt"] {
        let _ = std::fs::remove_file(folder.join(name));
    }
    let log = crate::ngspice::run(folder, "core.sp", pdk_root, "ihp-sg13g2")?;
    if log.contains("Error") {
        return Err(format!(
            "ngspice reported an error in {}; see {}",
            folder.display(),
            crate::ngspice::LOG
        ));
    }
    let read = |name: &str| {
        std::fs::read_to_string(folder.join(name))
            .map_err(|e| format!("ngspice wrote no {name}: {e}"))
    };
    let (gain_db, ugf_mhz, pm_deg) = parse_loop(&read("ac.txt")?)?;
    let stage_current_ua = parse_printed(&read("op.txt")?, "stage_current")? * 1e6;
    let psrr_1mhz_db = parse_printed(&read("psrr.txt")?, "psrr_1mhz")?;
    Ok(Simulated {
        gain_db,
        ugf_mhz,
        pm_deg,
        stage_current_ua,
        psrr_1mhz_db,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(f: f64, re: f64, im: f64) -> String {
        format!(" {f:e} {re:e} {f:e} {im:e}\n")
    }

    #[test]
    fn a_single_pole_loop_reads_back_its_ugf_and_90_degrees() {
        let (a0, p) = (1000.0, 1e3);
        let mut text = String::new();
        for k in 0..=700 {
            let f = 10f64.powf(k as f64 / 100.0);
            let (re, im) = {
                let d = 1.0 + (f / p).powi(2);
                (a0 / d, -a0 * (f / p) / d)
            };
            text.push_str(&row(f, re, im));
        }
        let (gain, ugf, pm) = parse_loop(&text).unwrap();
        assert!((gain - 60.0).abs() < 0.01);
        assert!((ugf - 1.0).abs() < 0.01, "{ugf}");
        assert!((pm - 90.0).abs() < 0.5, "{pm}");
    }

    #[test]
    fn garbled_or_short_sweeps_are_refused() {
        assert!(parse_loop("").is_err());
        assert!(parse_loop(&row(1.0, 2.0, 0.0)).is_err());
        assert!(parse_loop(" 1 2 3\n 4 5 6\n").is_err());
        assert!(parse_loop(" 1 x 1 0\n 10 1 10 0\n").is_err());
        let never = row(1.0, 10.0, 0.0) + &row(10.0, 5.0, 0.0);
        assert!(parse_loop(&never).is_err());
    }

    #[test]
    fn printed_figures_are_read_by_name() {
        assert_eq!(
            parse_printed("stage_current = 4.5e-05\n", "stage_current").unwrap(),
            4.5e-5
        );
        assert_eq!(
            parse_printed("psrr_1mhz = 3.1e+01\n", "psrr_1mhz").unwrap(),
            31.0
        );
        assert!(parse_printed("other = 1\n", "stage_current").is_err());
        assert!(parse_printed("stage_current_total = 1\n", "stage_current").is_err());
        assert!(parse_printed("stage_current = nan\n", "stage_current").is_err());
        assert!(parse_printed("stage_current = x\n", "stage_current").is_err());
    }
}
