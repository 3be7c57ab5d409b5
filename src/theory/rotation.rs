use anyhow::{ensure, Result};

/// The rotation of the cells through the positions of the line: in state r the cell at position p
/// is (r + p) mod N, so every cell takes every position once in N states (RF-waveform
/// characterizer with delay spread cancellation, Section III, Fig. 4).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rotation {
    cells: usize,
}

impl Rotation {
    pub fn new(cells: usize) -> Result<Rotation> {
        ensure!(cells >= 2, "a rotation needs at least two cells, not {cells}");
        Ok(Rotation { cells })
    }

    pub fn cells(&self) -> usize {
        self.cells
    }

    /// The cell at position p in state r.
    pub fn cell(&self, state: usize, position: usize) -> usize {
        (state + position) % self.cells
    }

    /// The position of cell c in state r, (c - r) mod N.
    pub fn position(&self, state: usize, cell: usize) -> usize {
        (cell + self.cells - state % self.cells) % self.cells
    }

    /// Cell of each position in each state, [state][position].
    pub fn table(&self) -> Vec<Vec<usize>> {
        (0..self.cells).map(|state| (0..self.cells).map(|position| self.cell(state, position)).collect()).collect()
    }

    /// A vector of one state indexed by cell, reordered by position.
    pub fn by_position<T: Copy>(&self, state: usize, per_cell: &[T]) -> Result<Vec<T>> {
        ensure!(per_cell.len() == self.cells, "{} values for {} cells", per_cell.len(), self.cells);
        Ok((0..self.cells).map(|position| per_cell[self.cell(state, position)]).collect())
    }

    /// The N per-state vectors, each indexed by position, averaged over the states.
    pub fn average(&self, per_state: &[Vec<f64>]) -> Result<Vec<f64>> {
        ensure!(per_state.len() == self.cells, "{} states for a rotation of {} cells", per_state.len(), self.cells);
        for (state, values) in per_state.iter().enumerate() {
            ensure!(values.len() == self.cells, "state {state}: {} positions, not {}", values.len(), self.cells);
        }
        Ok((0..self.cells)
            .map(|position| per_state.iter().map(|values| values[position]).sum::<f64>() / self.cells as f64)
            .collect())
    }
}

/// Whether every row and every column of the square holds each of 0 to N - 1 exactly once.
pub fn is_latin_square(square: &[Vec<usize>]) -> bool {
    let size = square.len();
    let once = |values: Vec<usize>| {
        let mut seen = vec![false; size];
        values.into_iter().all(|value| value < size && !std::mem::replace(&mut seen[value], true)) && seen.iter().all(|&hit| hit)
    };
    size > 0
        && square.iter().all(|row| row.len() == size)
        && square.iter().all(|row| once(row.clone()))
        && (0..size).all(|column| once(square.iter().map(|row| row[column]).collect()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn eight_cells_form_a_latin_square() {
        let rotation = Rotation::new(8).unwrap();
        assert!(is_latin_square(&rotation.table()));
        assert_eq!(rotation.cell(0, 0), 0);
        assert_eq!(rotation.cell(3, 7), 2);
        // the last cell of state r is r - 1, the one the PFD sees
        for state in 0..8 {
            assert_eq!(rotation.cell(state, 7), (state + 7) % 8);
            for cell in 0..8 {
                assert_eq!(rotation.cell(state, rotation.position(state, cell)), cell);
            }
        }
    }

    #[test]
    fn fewer_than_two_cells_are_refused() {
        assert!(Rotation::new(1).is_err());
        assert!(Rotation::new(0).is_err());
        assert!(Rotation::new(2).is_ok());
    }

    #[test]
    fn squares_that_are_not_latin() {
        assert!(!is_latin_square(&[vec![0, 1], vec![0, 1]]));
        assert!(!is_latin_square(&[vec![0, 0], vec![1, 1]]));
        assert!(!is_latin_square(&[vec![0, 2], vec![2, 0]]));
        assert!(!is_latin_square(&[vec![0, 1], vec![1]]));
        assert!(!is_latin_square(&[]));
        assert!(is_latin_square(&[vec![1, 0], vec![0, 1]]));
    }

    #[test]
    fn averaging_cancels_the_cell_errors() {
        let rotation = Rotation::new(4).unwrap();
        let cell_errors = [0.3, -0.1, 0.2, -0.4];
        let per_state: Vec<Vec<f64>> = (0..4).map(|state| rotation.by_position(state, &cell_errors).unwrap()).collect();
        assert_eq!(per_state[1], vec![-0.1, 0.2, -0.4, 0.3]);
        for value in rotation.average(&per_state).unwrap() {
            assert!(value.abs() < 1e-15);
        }
        assert!(rotation.average(&per_state[..3]).is_err());
        assert!(rotation.by_position(0, &cell_errors[..3]).is_err());
    }
}
