// ============================================================================
// examples/grid_gds.rs     GDS size and write time of the bank grid
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use pitchbank::cell::Cell;
use pitchbank::geom::Length;
use pitchbank::kit::Kit;
use pitchbank::prim::capgrid::DEFAULT_CAPS;
use pitchbank::prim::{CapGrid, CapGridSize};
use pitchbank::views::gds;

const REPEATS_MOST: usize = 1000;

fn repeats(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(count) if (1..=REPEATS_MOST).contains(&count) => Ok(count),
        Ok(count) => Err(format!("{count} repeats, where 1 to {REPEATS_MOST} are run")),
        Err(_) => Err(format!("'{text}' is not a whole number of repeats")),
    }
}

// Middle value, or the mean of the two middle values
fn median(mut values: Vec<f64>) -> Option<f64> {
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    match values.len() {
        0 => None,
        count if count % 2 == 1 => Some(values[middle]),
        _ => Some((values[middle - 1] + values[middle]) / 2.0),
    }
}

// Each write renders the whole library and stores it, as `pitchbank prim
// capgrid` does for its GDS view.
fn measure(kit: &Kit, cell: &Cell, path: &Path, count: usize) -> Result<(usize, f64), String> {
    let mut size = 0;
    let mut times = Vec::new();
    for _ in 0..count {
        let start = Instant::now();
        let bytes = gds::render(kit, cell).map_err(|error| error.to_string())?;
        std::fs::write(path, &bytes).map_err(|error| format!("{}: {error}", path.display()))?;
        times.push(start.elapsed().as_secs_f64() * 1e3);
        size = bytes.len();
    }
    Ok((size, median(times).unwrap_or(f64::NAN)))
}

fn run(arguments: &[String]) -> Result<(), String> {
    let [folder, count] = arguments else {
        return Err("usage: grid_gds FOLDER REPEATS".to_string());
    };
    let count = repeats(count)?;
    let kit = Kit::open("ihp-sg13g2").map_err(|error| error.to_string())?;
    let size = CapGridSize {
        rows: 18,
        columns: 14,
        dummies: 1,
        side: Length(14_380),
        caps: DEFAULT_CAPS.iter().map(|cap| cap.to_string()).collect(),
    };
    let cell = CapGrid::new(&kit, size).and_then(|grid| grid.build()).map_err(|error| error.to_string())?;

    // the flattened view holds the shapes of the flat grid in its order
    let views = [("flat", cell.flatten()), ("hierarchical", cell)];
    for (label, view) in &views {
        let folder = PathBuf::from(folder).join(label);
        std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        let path = folder.join(format!("{}.gds", view.name));
        let (bytes, time) = measure(&kit, view, &path, count)?;
        println!("{label:<13} {bytes:>9} B {time:>8.2} ms median of {count}  {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(reason) => {
            eprintln!("grid_gds: FAIL {reason}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn repeats_run_from_1_to_1000() {
        assert_eq!(repeats("1"), Ok(1));
        assert_eq!(repeats("1000"), Ok(1000));
        assert!(repeats("0").is_err());
        assert!(repeats("1001").is_err());
        assert!(repeats("ten").is_err());
        assert!(repeats("").is_err());
    }

    #[test]
    fn median_takes_the_middle_in_any_order() {
        assert_eq!(median(vec![3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(vec![1.0, 2.0, 3.0]), Some(2.0));
        assert_eq!(median(vec![4.0, 1.0]), Some(2.5));
        assert_eq!(median(vec![1.0, 4.0]), Some(2.5));
        assert_eq!(median(Vec::new()), None);
    }

    #[test]
    fn a_missing_argument_fails() {
        assert!(run(&["build".to_string()]).is_err());
        assert!(run(&["build".to_string(), "0".to_string()]).is_err());
    }
}
