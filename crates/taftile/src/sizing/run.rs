// ============================================================================
// run.rs : whole sizing flow from request to proved pairs
// ============================================================================

use std::path::{Path, PathBuf};

use crate::sizing::*;
use crate::sizing::format::corner_index;

// ----------------------------------------------------------------------------
// Whole flow
// ----------------------------------------------------------------------------

/// What `taftile size` is asked for.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Request {
    /// The 1 kOhm pair at every setting, and a pair for each setting whose
    /// VA it cannot keep within the limit.
    Standard,
    /// One pair for one setting.
    Setting(f64),
}

/// A chosen and proved pair.
#[derive(Clone, Debug)]
pub struct Pair {
    pub choice: Choice,
    /// Settings proved, with their index in the evaluations.
    pub settings: Vec<(f64, usize)>,
    /// VB of each proved setting.
    pub biases: Vec<Bias>,
    /// Proof of each corner, one entry a proved setting.
    pub proofs: Vec<Vec<Proof>>,
    /// Replica voltages at each corner and proved setting, for a tracking VB.
    pub replicas: Vec<Vec<Option<Replicas>>>,
    /// Threshold of MB at vds = 0 at each corner.
    pub thresholds: Vec<f64>,
}

impl Pair {
    pub fn candidate<'a>(&self, sizing: &'a Sizing) -> &'a Candidate {
        &sizing.considered[self.choice.chosen].candidate
    }

    pub fn considered<'a>(&self, sizing: &'a Sizing) -> &'a Considered {
        &sizing.considered[self.choice.chosen]
    }

    /// Index among the proved settings of the setting that the pair was
    /// chosen for.
    pub fn choice_index(&self) -> usize {
        self.settings.iter().position(|(_, setting)| *setting == self.choice.setting).expect("the chosen setting is proved")
    }

    /// Name of its cell: mos_resistor for the binding setting's pair of a
    /// standard run, mos_resistor_OHMS otherwise.
    pub fn cell(&self, request: Request) -> String {
        if request == Request::Standard && self.choice.ohms == BINDING_SETTING {
            "mos_resistor".to_string()
        } else {
            format!("mos_resistor_{}", self.choice.ohms)
        }
    }
}

pub struct Sizing {
    pub request: Request,
    /// Settings evaluated for every candidate.
    pub settings: Vec<f64>,
    pub considered: Vec<Considered>,
    /// The chosen pairs, the one of the binding setting first in a standard
    /// run.
    pub pairs: Vec<Pair>,
    /// The replica mismatch study that a standard run's report quotes.
    pub study: Option<study::Study>,
}

/// Run `job` on every corner, at most `jobs` at a time.
fn each_corner<T: Send>(jobs: usize, job: impl Fn(&Corner) -> Result<T, String> + Sync) -> Result<Vec<T>, String> {
    let mut results: Vec<Option<Result<T, String>>> = (0..CORNERS.len()).map(|_| None).collect();
    for (chunk_index, chunk) in CORNERS.chunks(jobs.max(1)).enumerate() {
        let finished: Vec<Result<T, String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = chunk.iter().map(|corner| scope.spawn(|| job(corner))).collect();
            handles
                .into_iter()
                .map(|handle| handle.join().unwrap_or_else(|_| Err("a corner's run panicked".to_string())))
                .collect()
        });
        for (offset, result) in finished.into_iter().enumerate() {
            results[chunk_index * jobs.max(1) + offset] = Some(result);
        }
    }
    results.into_iter().map(|result| result.expect("every corner ran")).collect()
}

/// The settings that a request evaluates.
fn plan(request: Request) -> Result<Vec<f64>, String> {
    match request {
        Request::Standard => Ok(SETTINGS.to_vec()),
        Request::Setting(ohms) if ohms.is_finite() && ohms > 0.0 => Ok(vec![ohms]),
        Request::Setting(ohms) => Err(format!("a setting must be a positive resistance in Ohm, not {ohms}")),
    }
}

/// Choices of a request, each with the VB of every setting that its proof
/// runs: the binding setting's pair at every setting, and a pair of its own
/// for each setting at which no overdrive keeps VA its margin under the
/// limit, or the one setting asked for. `grids` are the one-unit grids
/// (corner major), from which a further setting's overdrives are evaluated.
pub fn choices(
    considered: &[Considered],
    grids: &[Vec<DeviceGrid>],
    settings: &[f64],
    request: Request,
) -> Result<Vec<(Choice, Vec<Bias>)>, String> {
    match request {
        Request::Setting(_) => {
            let choice = choose(considered, 0)?;
            let bias = own_bias(&considered[choice.chosen], 0);
            Ok(vec![(choice, vec![bias])])
        }
        Request::Standard => {
            let binding = settings.iter().position(|ohms| *ohms == BINDING_SETTING).ok_or("the binding setting is not evaluated")?;
            let first = choose(considered, binding)?;
            let winner = &considered[first.chosen];
            let overdrives = scan(grids, &winner.candidate, settings)?;
            let mut biases = Vec::new();
            let mut others = Vec::new();
            for index in 0..settings.len() {
                if index == binding {
                    biases.push(own_bias(winner, index));
                    continue;
                }
                match pick_bias(&overdrives, index) {
                    Some(bias) => biases.push(bias),
                    None => {
                        // Proved here with the pair's own VB and given a pair of its own
                        biases.push(own_bias(winner, index));
                        let choice = choose(considered, index)?;
                        let own = own_bias(&considered[choice.chosen], index);
                        others.push((choice, vec![own]));
                    }
                }
            }
            let mut list = vec![(first, biases)];
            list.extend(others);
            Ok(list)
        }
    }
}

pub fn run(runs: &Path, jobs: usize, request: Request) -> Result<Sizing, String> {
    let settings = plan(request)?;
    let study = match request {
        Request::Standard => Some(study::read(Path::new(study::STUDY_FILE))?),
        Request::Setting(_) => None,
    };
    let library = spice::model_library()?;
    let folder = |stage: &str, corner: &Corner| -> PathBuf { runs.join(stage).join(corner.name) };

    // Grids of every width at every corner
    let grids = each_corner(jobs, |corner| {
        let place = folder("grid", corner);
        let log = spice::run(&place, &grid_deck(corner, &library))?;
        let table = spice::read_table(&place, &log, GRID_COLUMNS * UNIT_WIDTHS.len(), GATE_POINTS * DRAIN_POINTS)?;
        device_grids(&table).map_err(|error| format!("{}: {error}", place.display()))
    })?;

    let considered = consider(&grids, &settings)?;
    let chosen = choices(&considered, &grids, &settings, request)?;
    let biases: Vec<&Bias> = chosen.iter().flat_map(|(_, biases)| biases).collect();

    // Proof of every setting of every chosen pair with its own VB, one deck a
    // corner
    let proof_pairs = |number: usize| -> Vec<(ProofPair, Vec<bool>)> {
        let corner = &CORNERS[number];
        let ceiling = corner.va_limit() - corner.vref();
        biases
            .iter()
            .map(|bias| {
                let evaluation = &bias.entry.evaluations[number];
                let va = evaluation.settings[bias.setting].va;
                let pair = ProofPair {
                    candidate: bias.entry.candidate,
                    vb: evaluation.vb,
                    replica: bias.entry.replica_current,
                    settings: vec![bias.ohms],
                    va: vec![va.unwrap_or(ceiling)],
                };
                (pair, vec![va.is_some()])
            })
            .collect()
    };
    let proved = each_corner(jobs, |corner| {
        let number = corner_index(corner.name);
        let pairs = proof_pairs(number);
        let place = folder("proof", corner);
        let list: Vec<ProofPair> = pairs.iter().map(|(pair, _)| pair.clone()).collect();
        let (deck, saved) = proof_deck(corner, &library, &list);
        let log = spice::run(&place, &deck)?;
        let table = spice::read_table(&place, &log, saved.len(), PROOF_POINTS)?;
        let mut results = Vec::new();
        for (index, (pair, reachable)) in pairs.iter().enumerate() {
            let (mut figures, replicas) =
                proofs(&table, &saved, corner, index, pair, reachable).map_err(|error| format!("{}: {error}", place.display()))?;
            agree(&figures, &biases[index].entry.evaluations[number], &[biases[index].setting])
                .map_err(|error| format!("{}: {error}", place.display()))?;
            results.push((figures.remove(0), replicas));
        }
        Ok(results)
    })?;

    let mut first = 0;
    let mut pairs = Vec::new();
    for (choice, biases) in chosen {
        let candidate = considered[choice.chosen].candidate;
        let width = UNIT_WIDTHS.iter().position(|w| *w == candidate.unit_width).expect("width is listed");
        let span = first..first + biases.len();
        first = span.end;
        pairs.push(Pair {
            settings: biases.iter().map(|bias| (bias.ohms, bias.setting)).collect(),
            proofs: proved.iter().map(|per_corner| per_corner[span.clone()].iter().map(|(proof, _)| proof.clone()).collect()).collect(),
            replicas: proved.iter().map(|per_corner| per_corner[span.clone()].iter().map(|(_, replicas)| *replicas).collect()).collect(),
            thresholds: grids.iter().map(|per_corner| per_corner[width].vth).collect(),
            biases,
            choice,
        });
    }
    Ok(Sizing { request, settings, considered, pairs, study })
}
