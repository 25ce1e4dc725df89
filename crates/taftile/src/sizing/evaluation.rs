// ============================================================================
// evaluation.rs : figures of one candidate at one corner
// ============================================================================

use crate::sizing::*;

// ----------------------------------------------------------------------------
// Evaluation of one candidate at one corner, from the grid
// ----------------------------------------------------------------------------

/// Gate voltage above VREF at which MA gives the pair resistance `ohms`
/// with MB at `vb`, or None when it lies above `ceiling`.
pub fn solve_va(grid: &DeviceGrid, vb: f64, ohms: f64, ceiling: f64) -> Result<Option<f64>, String> {
    let target = grid.servo(vb)? + 2.0 * SERVO_STEP / ohms;
    let first = ((vb - GATE_START) / GATE_STEP).ceil() as usize;
    let mut previous = (vb, grid.servo(vb)?);
    for index in first..GATE_POINTS {
        let gate = gate_of(index);
        let value = grid.servo(gate)?;
        if value >= target {
            let va = previous.0 + (target - previous.1) / (value - previous.1) * (gate - previous.0);
            return Ok((va <= ceiling + 1e-12).then_some(va));
        }
        previous = (gate, value);
    }
    Ok(None)
}

/// The pair's R by the servo's definition with MA at `va` and MB at `vb`.
pub fn servo_ohms(grid: &DeviceGrid, va: f64, vb: f64) -> Result<f64, String> {
    Ok(2.0 * SERVO_STEP / (grid.servo(va)? - grid.servo(vb)?))
}

/// MB at the mode 1 peak of a 100 uA input: the drain above VREF and MB's
/// vdsat there.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peak {
    pub drain: f64,
    pub vdsat: f64,
}

impl Peak {
    pub fn ratio(&self) -> f64 {
        self.drain / self.vdsat
    }
}

/// The first point above VREF at which iA - iB reaches `SINE_PEAK`, from
/// iA - iB and vdsat of MB at each drain of `drains`, or None when the sweep
/// ends first.
pub fn peak_point(drains: &[f64], difference: &[f64], vdsat: &[f64]) -> Result<Option<Peak>, String> {
    if difference.len() != drains.len() || vdsat.len() != drains.len() {
        return Err("the peak needs one current and one vdsat for every drain point".to_string());
    }
    let centre = drains.iter().position(|vo| vo.abs() < 1e-9).ok_or("the drain sweep misses VREF")?;
    for index in centre + 1..drains.len() {
        if difference[index] >= SINE_PEAK {
            let fraction = (SINE_PEAK - difference[index - 1]) / (difference[index] - difference[index - 1]);
            let along = |values: &[f64]| values[index - 1] + fraction * (values[index] - values[index - 1]);
            return Ok(Some(Peak { drain: along(drains), vdsat: along(vdsat) }));
        }
    }
    Ok(None)
}

/// MB's triode point with MA at `va` and MB's gate `VB_ERROR` below `vb`.
/// MA keeps its VA, because the servo's replica does not share MB's
/// mismatch.
pub fn triode_at_peak(grid: &DeviceGrid, va: f64, vb: f64) -> Result<Option<Peak>, String> {
    let low = vb - VB_ERROR;
    let drains: Vec<f64> = (0..DRAIN_POINTS).map(drain_of).collect();
    let difference = (0..DRAIN_POINTS)
        .map(|index| Ok(grid.current(va, index)? - grid.current(low, index)?))
        .collect::<Result<Vec<f64>, String>>()?;
    let vdsat = (0..DRAIN_POINTS).map(|index| grid.vdsat(low, index)).collect::<Result<Vec<f64>, String>>()?;
    peak_point(&drains, &difference, &vdsat)
}

/// Mean and peak of iA + iB over a sine of `SINE_PEAK`, with iA - iB equal to
/// its magnitude in mode 1 and to minus its magnitude in mode 2. `pair`
/// gives (iA, iB) at each drain voltage of `drains`.
pub fn sine_currents(drains: &[f64], pair: &[(f64, f64)], mode: u8) -> Result<(f64, f64), String> {
    let sign = if mode == 1 { 1.0 } else { -1.0 };
    let difference: Vec<f64> = pair.iter().map(|(a, b)| sign * (a - b)).collect();
    let centre = drains.iter().position(|vo| vo.abs() < 1e-9).ok_or("the drain sweep misses VREF")?;
    let mut total = 0.0;
    let mut peak: f64 = 0.0;
    for sample in 0..SINE_SAMPLES {
        let phase = 2.0 * std::f64::consts::PI * (sample as f64 + 0.5) / SINE_SAMPLES as f64;
        let wanted = SINE_PEAK * phase.sin().abs();

        // Walk away from VREF in the mode's direction until iA - iB is reached
        let mut index = centre;
        loop {
            let next = if mode == 1 { index + 1 } else { index.checked_sub(1).ok_or("the drain sweep is too short")? };
            if next >= drains.len() {
                return Err("the drain sweep is too short".to_string());
            }
            if difference[next] >= wanted {
                let fraction = (wanted - difference[index]) / (difference[next] - difference[index]);
                let sum = |at: usize| (pair[at].0 + pair[at].1).abs();
                let value = sum(index) + fraction * (sum(next) - sum(index));
                total += value;
                peak = peak.max(value);
                break;
            }
            index = next;
        }
    }
    Ok((total / SINE_SAMPLES as f64, peak))
}

/// Channel noise of the pair and the input node noise through it, in A rms
/// over the band.
pub fn noise_lines(ga: f64, gb: f64, kelvin: f64) -> (f64, f64) {
    let channel = (4.0 * BOLTZMANN * kelvin * (ga + gb) * BAND_HZ).sqrt();
    let node = NODE_NOISE_UV * 1e-6 * (ga * ga + gb * gb).sqrt();
    (channel, node)
}

/// Figures of one candidate at one corner and setting. Where VA lies above
/// the limit they are taken with VA at the limit.
#[derive(Clone, Debug)]
pub struct SettingFigures {
    pub ohms: f64,
    /// VA above VREF, None where it lies above the limit.
    pub va: Option<f64>,
    pub nf: f64,
    pub ga: f64,
    pub gb: f64,
    /// MB at the 100 uA peak with VB 10 mV low, None when the peak lies
    /// beyond the drain sweep.
    pub peak: Option<Peak>,
    /// Mean and peak iA + iB for mode 1 and mode 2, None when the drain
    /// leaves the swept range.
    pub sine: [Option<(f64, f64)>; 2],
    pub channel_noise: f64,
    pub node_noise: f64,
}

impl SettingFigures {
    pub fn noise_share(&self) -> f64 {
        self.channel_noise.hypot(self.node_noise)
    }
}

/// Every figure of one candidate at one corner that the choice needs.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub vb: f64,
    pub overdrive: f64,
    /// R with VA at the limit.
    pub ohms_at_limit: f64,
    /// One entry for each evaluated setting.
    pub settings: Vec<SettingFigures>,
}

fn conductances(grid: &DeviceGrid, va: f64, vb: f64) -> Result<(f64, f64), String> {
    let centre = drain_index(0.0);
    let slope = |gate: f64| -> Result<f64, String> {
        Ok((grid.current(gate, centre + 1)? - grid.current(gate, centre - 1)?) / (2.0 * DRAIN_STEP))
    };
    Ok((slope(va)?, slope(vb)?))
}

pub fn evaluate(grid: &DeviceGrid, corner: &Corner, vb: f64, settings: &[f64]) -> Result<Evaluation, String> {
    let ceiling = corner.va_limit() - corner.vref();
    let ohms_at_limit = servo_ohms(grid, ceiling, vb)?;
    let drains: Vec<f64> = (0..DRAIN_POINTS).map(drain_of).collect();
    let figures = settings
        .iter()
        .map(|ohms| {
            let va = solve_va(grid, vb, *ohms, ceiling)?;
            let gate = va.unwrap_or(ceiling);
            let (ga, gb) = conductances(grid, gate, vb)?;
            let pair = (0..DRAIN_POINTS)
                .map(|index| Ok((grid.current(gate, index)?, grid.current(vb, index)?)))
                .collect::<Result<Vec<_>, String>>()?;
            let (channel_noise, node_noise) = noise_lines(ga, gb, corner.kelvin());
            Ok(SettingFigures {
                ohms: *ohms,
                va,
                nf: (ga + gb) / (ga - gb),
                ga,
                gb,
                peak: triode_at_peak(grid, gate, vb)?,
                sine: [sine_currents(&drains, &pair, 1).ok(), sine_currents(&drains, &pair, 2).ok()],
                channel_noise,
                node_noise,
            })
        })
        .collect::<Result<Vec<_>, String>>()?;
    Ok(Evaluation { vb, overdrive: vb - grid.vth, ohms_at_limit, settings: figures })
}

// ----------------------------------------------------------------------------
// VB of each way
// ----------------------------------------------------------------------------

/// VB above VREF at every corner, and the replica current of the tracking way.
pub fn gate_b(grids: &[&DeviceGrid], overdrive: f64, way: Way) -> Result<(Vec<f64>, Option<f64>), String> {
    match way {
        Way::Fixed => {
            let highest = grids.iter().map(|grid| grid.vth).fold(f64::MIN, f64::max);
            Ok((vec![highest + overdrive; grids.len()], None))
        }
        Way::Tracking => {
            // The current that gives the overdrive at the corner that needs most
            let needed = grids
                .iter()
                .map(|grid| grid.diode_current(grid.vth + overdrive))
                .collect::<Result<Vec<f64>, String>>()?;
            let current = needed.iter().copied().fold(f64::MIN, f64::max);
            let gates = grids.iter().map(|grid| grid.diode_gate(current)).collect::<Result<Vec<f64>, String>>()?;
            Ok((gates, Some(current)))
        }
    }
}
