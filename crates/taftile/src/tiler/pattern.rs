// ============================================================================
// pattern.rs : expansion of array patterns into rows of units
// ============================================================================

use crate::tiler::cell::{Description, Pattern};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Unit(char),
    Dummy,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PatternError {
    pub key: String,
    pub message: String,
}

fn error(key: &str, message: String) -> PatternError {
    PatternError { key: key.to_string(), message }
}

/// Rows of the array from bottom to top, dummies included.
pub fn expand(description: &Description) -> Result<Vec<Vec<Slot>>, PatternError> {
    let core = match &description.pattern {
        Pattern::Rows(rows) => explicit(description, rows)?,
        Pattern::Abba => abba(description)?,
        Pattern::Interdigitated => interdigitated(description)?,
        Pattern::CommonCentroid => common_centroid(description)?,
    };

    let mut rows: Vec<Vec<Slot>> = core
        .into_iter()
        .map(|row| {
            let mut full = vec![Slot::Dummy; description.dummy_ends];
            full.extend(row.into_iter().map(Slot::Unit));
            full.extend(std::iter::repeat_n(Slot::Dummy, description.dummy_ends));
            full
        })
        .collect();

    let length = rows[0].len();
    let dummy_row = vec![Slot::Dummy; length];
    for _ in 0..description.dummy_rows {
        rows.insert(0, dummy_row.clone());
        rows.push(dummy_row.clone());
    }
    Ok(rows)
}

/// Letters of each row, without dummies.
pub fn letters(rows: &[Vec<Slot>]) -> Vec<String> {
    rows.iter()
        .map(|row| {
            row.iter()
                .filter_map(|slot| match slot {
                    Slot::Unit(letter) => Some(*letter),
                    Slot::Dummy => None,
                })
                .collect::<String>()
        })
        .filter(|row| !row.is_empty())
        .collect()
}

// ----------------------------------------------------------------------------
// Explicit rows
// ----------------------------------------------------------------------------

fn explicit(description: &Description, rows: &[String]) -> Result<Vec<Vec<char>>, PatternError> {
    let length = rows[0].chars().count();
    for (index, row) in rows.iter().enumerate() {
        if row.chars().count() != length {
            return Err(error(
                "pattern",
                format!("row {} has {} units and row 1 has {}, every row must have the same length", index + 1, row.chars().count(), length),
            ));
        }
        for letter in row.chars() {
            if description.device(letter).is_none() {
                return Err(error("pattern", format!("pattern letter `{letter}` in row {} has no device", index + 1)));
            }
        }
    }
    for device in &description.devices {
        let placed: usize = rows.iter().map(|row| row.chars().filter(|c| *c == device.letter).count()).sum();
        if placed != device.units {
            return Err(error(
                &format!("devices.{}.units", device.letter),
                format!("device {} has {} units but the pattern places {}", device.letter, device.units, placed),
            ));
        }
    }
    Ok(rows.iter().map(|row| row.chars().collect()).collect())
}

// ----------------------------------------------------------------------------
// Keyword patterns
// ----------------------------------------------------------------------------

/// Units of each device in one row, when they divide evenly over the rows.
fn per_row(description: &Description) -> Result<Vec<(char, usize)>, PatternError> {
    let rows = description.rows;
    description
        .devices
        .iter()
        .map(|device| {
            if device.units % rows != 0 {
                Err(error(
                    &format!("devices.{}.units", device.letter),
                    format!("{} units of device {} do not fill {} rows evenly", device.units, device.letter, rows),
                ))
            } else {
                Ok((device.letter, device.units / rows))
            }
        })
        .collect()
}

fn abba(description: &Description) -> Result<Vec<Vec<char>>, PatternError> {
    if description.devices.len() != 2 {
        return Err(error(
            "pattern",
            format!("abba takes exactly two devices, {} are described", description.devices.len()),
        ));
    }
    let counts = per_row(description)?;
    let (first, first_count) = counts[0];
    let (second, second_count) = counts[1];
    if first_count != second_count || first_count % 2 != 0 {
        return Err(error(
            &format!("devices.{second}.units"),
            format!(
                "abba needs an equal, even number of units of {first} and {second} in each row, the rows get {first_count} and {second_count}"
            ),
        ));
    }
    let row: Vec<char> = (0..first_count / 2).flat_map(|_| [first, second, second, first]).collect();
    Ok(vec![row; description.rows])
}

fn interdigitated(description: &Description) -> Result<Vec<Vec<char>>, PatternError> {
    if description.devices.len() < 2 {
        return Err(error("pattern", "interdigitated takes two or more devices".to_string()));
    }
    let counts = per_row(description)?;
    let odd = odd_letters(&counts);
    if odd.len() > 1 {
        return Err(error(
            "pattern",
            format!(
                "devices {} each have an odd number of units in a row, so their centroids cannot meet",
                joined(&odd)
            ),
        ));
    }

    let halves: Vec<(char, usize)> = counts.iter().map(|(letter, count)| (*letter, count / 2)).collect();
    let half = spread(&halves);
    let mut row = half.clone();
    if let Some(letter) = odd.first() {
        row.push(*letter);
    }
    row.extend(half.iter().rev());
    Ok(vec![row; description.rows])
}

/// Two or more devices over two or more rows with every gate centroid on the
/// centre of the array. Where each device divides evenly over the rows, every
/// row reads the same from both ends and the order moves on by one device
/// from row to row (ABBA over BAAB). Otherwise the array is point-symmetric
/// about its centre.
fn common_centroid(description: &Description) -> Result<Vec<Vec<char>>, PatternError> {
    if description.devices.len() < 2 {
        return Err(error("pattern", "common_centroid takes two or more devices".to_string()));
    }
    let rows = description.rows;
    let total: usize = description.devices.iter().map(|device| device.units).sum();
    if !total.is_multiple_of(rows) {
        return Err(error("rows", format!("{total} units do not fill {rows} rows of equal length")));
    }
    if let Some(mirrored) = mirrored_rows(description) {
        return Ok(mirrored);
    }

    // Point symmetry: unit i and unit total - 1 - i belong to one device
    let counts: Vec<(char, usize)> = description.devices.iter().map(|device| (device.letter, device.units)).collect();
    let odd = odd_letters(&counts);
    if odd.len() > 1 {
        return Err(error(
            "pattern",
            format!(
                "devices {} each have an odd number of units, and only one device can hold the centre of a common centroid array",
                joined(&odd)
            ),
        ));
    }
    let halves: Vec<(char, usize)> = counts.iter().map(|(letter, count)| (*letter, count / 2)).collect();
    let half = spread(&halves);
    let mut flat = half.clone();
    flat.extend(odd.first());
    flat.extend(half.iter().rev());
    let columns = total / rows;
    Ok(flat.chunks(columns).map(<[char]>::to_vec).collect())
}

/// Rows that each hold an equal share of every device and read the same from
/// both ends, or None when the counts do not split that way.
fn mirrored_rows(description: &Description) -> Option<Vec<Vec<char>>> {
    let rows = description.rows;
    if description.devices.iter().any(|device| device.units % rows != 0) {
        return None;
    }
    let shares: Vec<(char, usize)> = description.devices.iter().map(|device| (device.letter, device.units / rows)).collect();
    let odd = odd_letters(&shares);
    if odd.len() > 1 {
        return None;
    }
    let half = spread(&shares.iter().map(|(letter, share)| (*letter, share / 2)).collect::<Vec<_>>());
    if half.is_empty() {
        return None;
    }
    Some(
        (0..rows)
            .map(|row| {
                let mut left = half.clone();
                left.rotate_left(row % half.len());
                let mut full = left.clone();
                full.extend(odd.first());
                full.extend(left.iter().rev());
                full
            })
            .collect(),
    )
}

fn odd_letters(counts: &[(char, usize)]) -> Vec<char> {
    counts.iter().filter(|(_, count)| count % 2 == 1).map(|(letter, _)| *letter).collect()
}

fn joined(letters: &[char]) -> String {
    letters.iter().map(char::to_string).collect::<Vec<_>>().join(" and ")
}

/// Interleave the counts as evenly as possible, always taking the letter that
/// lags its share the most (ties go to the earlier letter).
fn spread(counts: &[(char, usize)]) -> Vec<char> {
    let total: usize = counts.iter().map(|(_, count)| count).sum();
    let mut placed = vec![0usize; counts.len()];
    let mut sequence = Vec::with_capacity(total);
    for step in 1..=total {
        let mut best = 0;
        let mut best_lag = i64::MIN;
        for (index, (_, count)) in counts.iter().enumerate() {
            if placed[index] == *count {
                continue;
            }
            let lag = (step * count) as i64 - (placed[index] * total) as i64;
            if lag > best_lag {
                best_lag = lag;
                best = index;
            }
        }
        placed[best] += 1;
        sequence.push(counts[best].0);
    }
    sequence
}
