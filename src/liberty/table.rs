use super::tree::{Group, Statement, Value};

/// NLDM table. An empty axis (scalar or one-index table) or an axis of one point makes
/// the table constant along it, as OpenSTA reads such tables.
#[derive(Clone, Debug, PartialEq)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>, // [i1][i2]
}

fn axis(group: &Group, name: &str) -> Result<Option<Vec<f64>>, String> {
    let Some(rows) = group.table(name) else { return Ok(None) };
    let [row] = rows.as_slice() else {
        return Err(format!("{}: {name} must be one row, found {}", group.label(), rows.len()));
    };
    if row.is_empty() {
        return Err(format!("{}: {name} is empty", group.label()));
    }
    if row.windows(2).any(|w| !(w[1] > w[0])) {
        return Err(format!("{}: {name} does not strictly increase", group.label()));
    }
    Ok(Some(row.clone()))
}

/// Interval used for a point: the one holding it, or the nearest end interval beyond the axis.
fn interval(axis: &[f64], x: f64) -> (usize, f64) {
    let last = axis.len() - 2;
    let mut k = 0;
    while k < last && x >= axis[k + 1] {
        k += 1;
    }
    (k, (x - axis[k]) / (axis[k + 1] - axis[k]))
}

impl Table2 {
    pub fn from_group(g: &Group) -> Result<Table2, String> {
        if g.table("index_3").is_some() {
            return Err(format!("{}: three-index tables are not supported", g.label()));
        }
        let index_1 = axis(g, "index_1")?;
        let index_2 = axis(g, "index_2")?;
        let rows = g.table("values").ok_or_else(|| format!("{}: missing values", g.label()))?;

        let table = match (index_1, index_2) {
            (Some(index_1), Some(index_2)) => {
                if rows.len() != index_1.len() || rows.iter().any(|r| r.len() != index_2.len()) {
                    return Err(format!("{}: values must be {} rows of {}", g.label(), index_1.len(), index_2.len()));
                }
                Table2 { index_1, index_2, values: rows.clone() }
            }
            (Some(index_1), None) => match rows.as_slice() {
                [row] if row.len() == index_1.len() => {
                    Table2 { index_1, index_2: Vec::new(), values: row.iter().map(|v| vec![*v]).collect() }
                }
                _ => return Err(format!("{}: values must be one row of {}", g.label(), index_1.len())),
            },
            (None, Some(_)) => return Err(format!("{}: index_2 without index_1", g.label())),
            (None, None) => match rows.as_slice() {
                [row] if row.len() == 1 => Table2 { index_1: Vec::new(), index_2: Vec::new(), values: rows.clone() },
                _ => return Err(format!("{}: a table without indices must hold one value", g.label())),
            },
        };
        Ok(table)
    }

    /// Bilinear lookup in the axes' own units, extrapolated linearly from the end intervals.
    pub fn lookup(&self, x: f64, y: f64) -> f64 {
        let v = &self.values;
        match (self.index_1.len() >= 2, self.index_2.len() >= 2) {
            (false, false) => v[0][0],
            (true, false) => {
                let (i, dx) = interval(&self.index_1, x);
                v[i][0] + dx * (v[i + 1][0] - v[i][0])
            }
            (false, true) => {
                let (j, dy) = interval(&self.index_2, y);
                v[0][j] + dy * (v[0][j + 1] - v[0][j])
            }
            (true, true) => {
                let (i, dx) = interval(&self.index_1, x);
                let (j, dy) = interval(&self.index_2, y);
                (1.0 - dx) * (1.0 - dy) * v[i][j]
                    + dx * (1.0 - dy) * v[i + 1][j]
                    + (1.0 - dx) * dy * v[i][j + 1]
                    + dx * dy * v[i + 1][j + 1]
            }
        }
    }

    /// Table group such as `cell_rise ("del_1_7_7") { index_1 ... values ... }`.
    pub fn to_group(&self, kind: &str, template: &str) -> Group {
        let mut g = Group::new(kind, vec![Value::Quoted(template.to_string())]);
        if !self.index_1.is_empty() {
            g.statements.push(Statement::Table { name: "index_1".into(), rows: vec![self.index_1.clone()] });
        }
        if !self.index_2.is_empty() {
            g.statements.push(Statement::Table { name: "index_2".into(), rows: vec![self.index_2.clone()] });
        }
        let rows = if self.index_2.is_empty() {
            vec![self.values.iter().map(|r| r[0]).collect()]
        } else {
            self.values.clone()
        };
        g.statements.push(Statement::Table { name: "values".into(), rows });
        g
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    // Corners 1, 5, 3, 9 all differ, and the value 3.5 at (1, 2) is off the bilinear surface
    // of the corners (4.0 there), so a lookup that used the outer corners would be caught.
    const TABLE: &str = r#"library (t) {
    cell_rise ("del_3_3") {
        index_1 ("0.0, 1.0, 3.0");
        index_2 ("0.0, 2.0, 4.0");
        values ("1.0, 2.0, 5.0", \
                "2.0, 3.5, 6.0", \
                "3.0, 4.0, 9.0");
    }
}
"#;

    fn table() -> Table2 {
        let lib = parse_str(TABLE, "table").unwrap();
        let group = lib.group("cell_rise", "del_3_3").unwrap();
        Table2::from_group(group).unwrap()
    }

    fn close(a: f64, b: f64) {
        assert!((a - b).abs() < 1e-12, "{a} against {b}");
    }

    #[test]
    fn on_grid_points() {
        let t = table();
        close(t.lookup(0.0, 0.0), 1.0);
        close(t.lookup(3.0, 4.0), 9.0);
        close(t.lookup(1.0, 2.0), 3.5);
        close(t.lookup(3.0, 0.0), 3.0);
    }

    #[test]
    fn off_grid_both_axes_first_interval() {
        // x=0.5 in [0,1] dx=0.5, y=1 in [0,2] dy=0.5: (1 + 2 + 2 + 3.5) / 4 = 2.125
        close(table().lookup(0.5, 1.0), 2.125);
    }

    #[test]
    fn last_interval_both_axes() {
        // x=2.5 in [1,3] dx=0.75, y=3.5 in [2,4] dy=0.75
        // 0.0625*3.5 + 0.1875*4 + 0.1875*6 + 0.5625*9 = 0.21875 + 0.75 + 1.125 + 5.0625 = 7.15625
        close(table().lookup(2.5, 3.5), 7.15625);
    }

    #[test]
    fn extrapolated_beyond_both_ends() {
        let t = table();
        // x=4 in [1,3] dx=1.5, y=5 in [2,4] dy=1.5
        // 0.25*3.5 - 0.75*4 - 0.75*6 + 2.25*9 = 13.625
        close(t.lookup(4.0, 5.0), 13.625);
        // x=-1 in [0,1] dx=-1, y=-2 in [0,2] dy=-1
        // 4*1 - 2*2 - 2*2 + 1*3.5 = -0.5
        close(t.lookup(-1.0, -2.0), -0.5);
        // x=4 dx=1.5 in [1,3], y=1 dy=0.5 in [0,2]
        // -0.25*2 + 0.75*3 - 0.25*3.5 + 0.75*4 = 3.875
        close(t.lookup(4.0, 1.0), 3.875);
    }

    #[test]
    fn axes_are_not_interchangeable() {
        let t = table();
        // swapping x and y reads a different value: (2, 1) lies in x [1,3], y [0,2]
        // dx=0.5 dy=0.5: (2 + 3.5 + 3 + 4) / 4 = 3.125
        close(t.lookup(2.0, 1.0), 3.125);
        // (1, 2) is a grid point holding 3.5
        close(t.lookup(1.0, 2.0), 3.5);
    }

    // Every value differs and no cell is symmetric, so swapped slew and load fractions
    // change the result inside the table too.
    const UNEVEN: &str = r#"library (t) {
    cell_rise ("del_3_4") {
        index_1 ("0.5, 1.0, 3.0");
        index_2 ("0.0, 1.0, 2.0, 6.0");
        values ("1.0, 2.0, 4.0, 7.0", \
                "3.0, 5.0, 8.0, 12.0", \
                "6.0, 9.0, 13.0, 20.0");
    }
}
"#;

    fn uneven() -> Table2 {
        let lib = parse_str(UNEVEN, "uneven").unwrap();
        Table2::from_group(lib.group("cell_rise", "del_3_4").unwrap()).unwrap()
    }

    #[test]
    fn unequal_fractions_inside_the_table() {
        let t = uneven();
        // x=0.75 in [0.5,1] dx=0.5, y=0.25 in [0,1] dy=0.25
        // 0.375*1 + 0.375*3 + 0.125*2 + 0.125*5 = 2.375 (2.125 with the fractions swapped)
        close(t.lookup(0.75, 0.25), 2.375);
        // x=1.5 in [1,3] dx=0.25, y=1.5 in [1,2] dy=0.5
        // 0.375*5 + 0.125*9 + 0.375*8 + 0.125*13 = 7.625 (7.875 swapped)
        close(t.lookup(1.5, 1.5), 7.625);
        // x=1.5 dx=0.25, y=0.5 in [0,1] dy=0.5
        // 0.375*3 + 0.125*6 + 0.375*5 + 0.125*9 = 4.875 (5.125 swapped)
        close(t.lookup(1.5, 0.5), 4.875);
    }

    #[test]
    fn unequal_fractions_in_the_last_interval_of_both_axes() {
        let t = uneven();
        // x=2.5 in [1,3] dx=0.75, y=3 in [2,6] dy=0.25
        // 0.1875*8 + 0.5625*13 + 0.0625*12 + 0.1875*20 = 13.3125 (12.8125 swapped)
        close(t.lookup(2.5, 3.0), 13.3125);
        close(t.lookup(3.0, 6.0), 20.0);
        close(t.lookup(0.5, 6.0), 7.0);
        close(t.lookup(3.0, 0.0), 6.0);
    }

    #[test]
    fn scalar_and_one_index_tables() {
        let lib = parse_str(
            "library (t) {\n fall_transition (scalar) { values (\"0.25\"); }\n rise_constraint (c) { index_1 (\"1.0, 3.0\"); values (\"2.0, 6.0\"); }\n}\n",
            "t",
        )
        .unwrap();
        let scalar = Table2::from_group(lib.groups("fall_transition").next().unwrap()).unwrap();
        close(scalar.lookup(7.0, 9.0), 0.25);
        let line = Table2::from_group(lib.groups("rise_constraint").next().unwrap()).unwrap();
        close(line.lookup(2.0, 100.0), 4.0);
        close(line.lookup(4.0, 0.0), 8.0);
    }

    #[test]
    fn bad_shapes_fail() {
        let bad = |from: &str, to: &str, message: &str| {
            let lib = parse_str(&TABLE.replacen(from, to, 1), "t").unwrap();
            let e = Table2::from_group(lib.groups("cell_rise").next().unwrap()).unwrap_err();
            assert!(e.contains(message), "{e}");
        };
        bad("\"3.0, 4.0, 9.0\"", "\"3.0, 4.0\"", "3 rows of 3");
        bad(", \\\n                \"3.0, 4.0, 9.0\"", "", "3 rows of 3");
        bad("\"0.0, 1.0, 3.0\"", "\"0.0, 3.0, 1.0\"", "does not strictly increase");
        bad("\"0.0, 2.0, 4.0\"", "\"0.0, 2.0, 2.0\"", "does not strictly increase");
        bad("        index_1 (\"0.0, 1.0, 3.0\");\n", "", "index_2 without index_1");
        bad("values", "value", "missing values");
    }

    #[test]
    fn to_group_reads_back() {
        let t = table();
        assert_eq!(Table2::from_group(&t.to_group("cell_rise", "del_3_3")).unwrap(), t);
    }
}
