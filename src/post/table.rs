// ============================================================================
// post/table.rs -- ngspice wrdata tables
// ============================================================================

use std::fs;
use std::path::Path;

// ----------------------------------------------------------------------------
// wrdata tables
// ----------------------------------------------------------------------------

/// Fields a data line must carry. Only the first `count` are read from a line that may carry more.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Width {
    Exactly(usize),
    AtLeast(usize),
}

/// Whether the first line must be a header of vector names or may be left out.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Names {
    Optional,
    Required,
}

/// Name and unit of a first column that must rise strictly from line to line.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Scale {
    pub quantity: &'static str,
    pub unit: &'static str,
}

/// Layout of one kind of table.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Columns {
    pub width: Width,
    pub names: Names,
    pub rising: Option<Scale>,
    pub min_points: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub line: usize,
    pub names: Vec<String>,
}

/// One data line: its line number in the file and its values.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub values: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub header: Option<Header>,
    pub rows: Vec<Row>,
}

impl Table {
    pub fn column(&self, index: usize) -> Vec<f64> {
        self.rows.iter().map(|row| row.values[index]).collect()
    }
}

/// Reads a table file and hands its text to `parse` under the file's own name.
pub fn read_table<T>(path: &Path, parse: impl FnOnce(&str, &str) -> Result<T, String>) -> Result<T, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&path.display().to_string(), &text)
}

/// Refuses a header that does not name exactly `expected`, in order; case is ignored.
pub fn expect_names(name: &str, header: &Header, expected: &[&str]) -> Result<(), String> {
    if header.names.iter().map(|column| column.to_lowercase()).eq(expected.iter().map(|c| c.to_lowercase())) {
        return Ok(());
    }
    Err(format!(
        "{name}:{}: expected the header `{}`, found `{}`",
        header.line,
        expected.join(" "),
        header.names.join(" ")
    ))
}

/// Parses an ngspice `wrdata` table (single scale) laid out as `columns`.
///
/// The caller's own checks run in file order with the shared ones, so the first problem in the
/// file is the one reported: `check_header` on the header line, and `check_row` on every data
/// line after its numbers and rising first column have passed, with the data line before it.
pub fn parse_table(
    name: &str,
    text: &str,
    columns: &Columns,
    check_header: impl FnOnce(&Header) -> Result<(), String>,
    mut check_row: impl FnMut(&Row, Option<&Row>) -> Result<(), String>,
) -> Result<Table, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line.split_whitespace().collect::<Vec<&str>>()))
        .filter(|(_, fields)| !fields.is_empty())
        .peekable();
    if lines.peek().is_none() {
        return Err(format!("{name}: file is empty"));
    }

    // Header line
    let header = lines
        .next_if(|(_, fields)| {
            columns.names == Names::Required || fields.iter().all(|field| field.parse::<f64>().is_err())
        })
        .map(|(line, fields)| Header { line, names: fields.into_iter().map(str::to_string).collect() });
    if let Some(header) = &header {
        check_header(header)?;
    }

    // Data lines
    let mut rows: Vec<Row> = Vec::new();
    for (line, fields) in lines {
        let count = match columns.width {
            Width::Exactly(count) if fields.len() != count => {
                return Err(format!("{name}:{line}: expected {count} columns, found {}", fields.len()));
            }
            Width::AtLeast(count) if fields.len() < count => {
                return Err(format!("{name}:{line}: expected at least {count} columns, found {}", fields.len()));
            }
            Width::Exactly(count) | Width::AtLeast(count) => count,
        };
        let values = fields[..count]
            .iter()
            .map(|field| finite(name, line, field))
            .collect::<Result<Vec<f64>, String>>()?;
        let row = Row { line, values };

        let previous = rows.last();
        if let (Some(scale), Some(previous)) = (columns.rising, previous) {
            let (value, last) = (row.values[0], previous.values[0]);
            if value <= last {
                let Scale { quantity, unit } = scale;
                return Err(format!(
                    "{name}:{line}: {quantity} {value} {unit} does not rise above {last} {unit} of line {}",
                    previous.line
                ));
            }
        }
        check_row(&row, previous)?;
        rows.push(row);
    }

    match rows.len() {
        0 => Err(format!("{name}: header line only, no data")),
        count if count < columns.min_points => {
            Err(format!("{name}: {count} points, at least {} are needed", columns.min_points))
        }
        _ => Ok(Table { header, rows }),
    }
}

fn finite(name: &str, line: usize, field: &str) -> Result<f64, String> {
    let value: f64 = field
        .parse()
        .map_err(|_| format!("{name}:{line}: `{field}` is not a number"))?;
    if !value.is_finite() {
        return Err(format!("{name}:{line}: `{field}` is not a finite number"));
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    // ------------------------------------------------------------------------
    // Shared table reader
    // ------------------------------------------------------------------------

    const PLAIN: Columns = Columns {
        width:      Width::Exactly(3),
        names:      Names::Optional,
        rising:     Some(Scale { quantity: "time", unit: "s" }),
        min_points: 3,
    };

    fn plain(text: &str) -> Result<Table, String> {
        parse_table("run.dat", text, &PLAIN, |_| Ok(()), |_, _| Ok(()))
    }

    #[test]
    fn reads_a_good_table() {
        let text = "\n time  v(a)  v(b)\n 0 1.8 0\n\n 1e-9 1.7e0 0.1\n 2e-9 -1.6 2E-1\n";
        let table = plain(text).unwrap();
        assert_eq!(table.header, Some(Header { line: 2, names: vec!["time".into(), "v(a)".into(), "v(b)".into()] }));
        assert_eq!(table.rows.iter().map(|row| row.line).collect::<Vec<_>>(), [3, 5, 6]);
        assert_eq!(table.rows[2].values, [2e-9, -1.6, 0.2]);
        assert_eq!(table.column(1), [1.8, 1.7, -1.6]);

        let bare = plain("0 1 2\n1 1 2\n2 1 2\n").unwrap();
        assert_eq!(bare.header, None);
        assert_eq!(bare.rows[0].line, 1);
    }

    #[test]
    fn table_faults_are_rejected() {
        let cases = [
            ("", "run.dat: file is empty"),
            (" \n\t\n", "run.dat: file is empty"),
            ("time v(a) v(b)\n", "run.dat: header line only, no data"),
            ("time v(a) v(b)\n0 1 2\n1 1,5 2\n", "run.dat:3: `1,5` is not a number"),
            ("0 1 2\n1 NaN 2\n", "run.dat:2: `NaN` is not a finite number"),
            ("0 1 2\n1 1 2\n-inf 1 2\n", "run.dat:3: `-inf` is not a finite number"),
            ("0 1 2\n2 1 2\n1 1 2\n", "run.dat:3: time 1 s does not rise above 2 s of line 2"),
            ("0 1 2\n0 1 2\n", "run.dat:2: time 0 s does not rise above 0 s of line 1"),
            ("0 1 2\n1 1\n", "run.dat:2: expected 3 columns, found 2"),
            ("0 1 2\n1 1 2 3\n", "run.dat:2: expected 3 columns, found 4"),
            ("t a b\n0 1 2\n1 1 2\n", "run.dat: 2 points, at least 3 are needed"),
        ];
        for (text, expected) in cases {
            let error = plain(text).unwrap_err();
            assert_eq!(error, expected);
        }
    }

    #[test]
    fn layout_options() {
        // Extra fields past a minimum width are not read, and a falling first column is allowed
        let loose = Columns { width: Width::AtLeast(2), names: Names::Optional, rising: None, min_points: 2 };
        let table = parse_table("run.dat", "3 1 x\n2 1 x y\n", &loose, |_| Ok(()), |_, _| Ok(())).unwrap();
        assert_eq!(table.column(0), [3.0, 2.0]);
        let error = parse_table("run.dat", "3 1\n2\n", &loose, |_| Ok(()), |_, _| Ok(())).unwrap_err();
        assert_eq!(error, "run.dat:2: expected at least 2 columns, found 1");

        // A required header is the first line, numbers or not
        let named = Columns { names: Names::Required, ..loose };
        let table = parse_table("run.dat", "1 2\n3 4\n5 6\n", &named, |_| Ok(()), |_, _| Ok(())).unwrap();
        assert_eq!(table.header.unwrap().names, ["1", "2"]);
        assert_eq!(table.rows.len(), 2);
    }

    #[test]
    fn caller_checks_run_in_file_order() {
        let refuse_header = |header: &Header| Err(format!("header on line {}", header.line));
        let error = parse_table("run.dat", "a b c\n", &PLAIN, refuse_header, |_, _| Ok(())).unwrap_err();
        assert_eq!(error, "header on line 1");

        // The second data line fails its own check before the garbled third is read
        let text = "0 1 2\n1 5 2\n2 x 2\n";
        let mut seen = Vec::new();
        let error = parse_table("run.dat", text, &PLAIN, |_| Ok(()), |row, previous| {
            seen.push((row.line, previous.map(|row| row.line)));
            match previous {
                Some(previous) if row.values[1] > previous.values[1] => Err(format!("line {} rises", row.line)),
                _ => Ok(()),
            }
        })
        .unwrap_err();
        assert_eq!(error, "line 2 rises");
        assert_eq!(seen, [(1, None), (2, Some(1))]);
    }

    #[test]
    fn header_names_in_order() {
        let header = Header { line: 1, names: vec!["time".to_string(), "V(WL)".to_string()] };
        expect_names("f.dat", &header, &["time", "v(wl)"]).unwrap();
        let error = expect_names("f.dat", &header, &["v(wl)", "time"]).unwrap_err();
        assert_eq!(error, "f.dat:1: expected the header `v(wl) time`, found `time V(WL)`");
        assert!(expect_names("f.dat", &header, &["time"]).is_err());
    }
}
