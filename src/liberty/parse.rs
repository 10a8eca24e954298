use std::collections::HashMap;
use std::fmt;
use std::path::Path;

use nom::bytes::complete::{tag, take_while, take_while1};
use nom::character::complete::char;
use nom::error::{ErrorKind, ParseError as NomParseError};
use nom::{Err, IResult};

use super::tree::{Group, Statement, Value};

#[derive(Clone, Debug, PartialEq)]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub column: usize,
    pub expected: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.line == 0 {
            return write!(f, "{}: expected {}", self.file, self.expected);
        }
        write!(f, "{}:{}:{}: expected {}", self.file, self.line, self.column, self.expected)
    }
}

impl std::error::Error for ParseError {}

// ERROR PLUMBING

#[derive(Debug)]
struct Expect<'a> {
    at: &'a str,
    what: String,
}

impl<'a> NomParseError<&'a str> for Expect<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Expect { at: input, what: format!("{kind:?}") }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Res<'a, T> = IResult<&'a str, T, Expect<'a>>;

fn fail<'a, T>(at: &'a str, what: impl Into<String>) -> Res<'a, T> {
    Err(Err::Failure(Expect { at, what: what.into() }))
}

// ENTRY POINTS

/// Deepest group nesting read. Liberty needs seven levels at most (library, cell, bus, pin, timing,
/// output_current_rise, vector). The parser recurses once a level, so the limit bounds its stack.
pub const MAX_DEPTH: usize = 64;

fn locate(text: &str, offset: usize) -> (usize, usize) {
    let before = &text[..offset];
    let line = before.matches('\n').count() + 1;
    let line_start = before.rfind('\n').map(|p| p + 1).unwrap_or(0);
    (line, text[line_start..offset].chars().count() + 1)
}

pub fn parse_str(text: &str, file: &str) -> Result<Group, ParseError> {
    let located = |e: Expect| {
        let (line, column) = locate(text, text.len() - e.at.len());
        ParseError { file: file.to_string(), line, column, expected: e.what }
    };

    let result = (|| {
        let mut reader = Reader::default();
        let (rest, _) = space(text)?;
        let (after, name) = match identifier(rest) {
            Ok(r) => r,
            Err(_) => return fail(rest, "a library group"),
        };
        let (after, _) = space(after)?;
        let (after, group) = group_after_name(after, rest, name, "", &mut reader)?;
        let (after, _) = space(after)?;
        if !after.is_empty() {
            return fail(after, "end of file after the library group");
        }
        Ok((after, group))
    })();

    match result {
        Ok((_, group)) => Ok(group),
        Err(Err::Error(e)) | Err(Err::Failure(e)) => Err(located(e)),
        Err(Err::Incomplete(_)) => Err(located(Expect { at: "", what: "more input".into() })),
    }
}

pub fn parse_file(path: &Path) -> Result<Group, ParseError> {
    let name = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|e| ParseError {
        file: name.clone(),
        line: 0,
        column: 0,
        expected: format!("a readable UTF-8 file ({e})"),
    })?;
    let text = match String::from_utf8(bytes) {
        Ok(text) => text,
        Err(e) => {
            let bytes = e.as_bytes();
            let good = e.utf8_error().valid_up_to();
            let prefix = std::str::from_utf8(&bytes[..good]).unwrap_or_default();
            let (line, column) = locate(prefix, good);
            return Err(ParseError {
                file: name,
                line,
                column,
                expected: format!("UTF-8 text, found byte 0x{:02x}", bytes[good]),
            });
        }
    };
    parse_str(&text, &name)
}

/// One attribute value as it would stand after `name :`, typed as the parser types it.
pub fn parse_value(text: &str) -> Result<Value, String> {
    let trimmed = text.trim();
    let describe = |e: Expect| format!("expected {} at column {}", e.what, trimmed.len() - e.at.len() + 1);
    match value(trimmed) {
        Ok(("", (v, _))) => Ok(v),
        Ok((rest, _)) => Err(format!("expected one value, found more at column {}", trimmed.len() - rest.len() + 1)),
        Err(Err::Error(e)) | Err(Err::Failure(e)) => Err(describe(e)),
        Err(Err::Incomplete(_)) => Err("expected a value".to_string()),
    }
}

// WHITESPACE AND COMMENTS

/// Skips blanks, newlines, comments and line continuations; reports whether a newline was passed.
fn space_lines(mut i: &str) -> Res<'_, bool> {
    let mut newline = false;
    loop {
        let (rest, blanks) = take_while(|c: char| c == ' ' || c == '\t' || c == '\r' || c == '\n')(i)?;
        newline |= blanks.contains('\n');
        i = rest;
        if let Ok((rest, _)) = tag::<_, _, Expect>("/*")(i) {
            match rest.find("*/") {
                Some(end) => {
                    newline |= rest[..end].contains('\n');
                    i = &rest[end + 2..];
                }
                None => return fail(i, "*/ to close this comment"),
            }
        } else if i.starts_with("//") {
            i = i.find('\n').map(|p| &i[p..]).unwrap_or("");
        } else if i.starts_with("\\\n") {
            i = &i[2..];
        } else if i.starts_with("\\\r\n") {
            i = &i[3..];
        } else {
            return Ok((i, newline));
        }
    }
}

fn space(i: &str) -> Res<'_, ()> {
    let (i, _) = space_lines(i)?;
    Ok((i, ()))
}

// TOKENS

fn identifier_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '.'
}

/// A group or attribute name as the parser reads one.
pub fn is_identifier(name: &str) -> bool {
    !name.is_empty() && name.chars().all(identifier_char) && !name.starts_with(|c: char| c.is_ascii_digit() || c == '.')
}

fn identifier(i: &str) -> Res<'_, &str> {
    let (rest, name) = take_while1(identifier_char)(i)?;
    if !is_identifier(name) {
        return Err(Err::Error(Expect { at: i, what: "a name".into() }));
    }
    Ok((rest, name))
}

/// Returns the decoded text and the raw text between the quotes.
fn quoted(i: &str) -> Res<'_, (String, &str)> {
    let (body, _) = char('"')(i)?;
    let mut text = String::new();
    let mut chars = body.char_indices();
    while let Some((p, c)) = chars.next() {
        match c {
            '"' => return Ok((&body[p + 1..], (text, &body[..p]))),
            '\\' => match chars.next() {
                Some((_, '"')) => text.push('"'),
                Some((_, '\\')) => text.push('\\'),
                Some((_, '\n')) => {}
                Some((_, '\r')) if body[p + 2..].starts_with('\n') => {
                    chars.next();
                }
                Some((_, other)) => {
                    text.push('\\');
                    text.push(other);
                }
                None => break,
            },
            _ => text.push(c),
        }
    }
    fail(i, "\" to close this string")
}

fn is_bare_char(c: char) -> bool {
    !(c.is_whitespace() || matches!(c, ';' | ',' | '(' | ')' | '{' | '}' | '"' | '\\'))
}

fn bare(i: &str) -> Res<'_, &str> {
    let mut end = 0;
    for (p, c) in i.char_indices() {
        if !is_bare_char(c) || i[p..].starts_with("/*") || i[p..].starts_with("//") {
            break;
        }
        end = p + c.len_utf8();
    }
    if end == 0 {
        return Err(Err::Error(Expect { at: i, what: "a value".into() }));
    }
    Ok((&i[end..], &i[..end]))
}

/// Liberty number syntax: optional sign, digits with an optional point, optional exponent.
fn looks_numeric(s: &str) -> bool {
    let b = s.as_bytes();
    let mut k = 0;
    if k < b.len() && (b[k] == b'+' || b[k] == b'-') {
        k += 1;
    }
    let int_start = k;
    while k < b.len() && b[k].is_ascii_digit() {
        k += 1;
    }
    let mut digits = k - int_start;
    if k < b.len() && b[k] == b'.' {
        k += 1;
        let frac_start = k;
        while k < b.len() && b[k].is_ascii_digit() {
            k += 1;
        }
        digits += k - frac_start;
    }
    if digits == 0 {
        return false;
    }
    if k < b.len() && (b[k] == b'e' || b[k] == b'E') {
        k += 1;
        if k < b.len() && (b[k] == b'+' || b[k] == b'-') {
            k += 1;
        }
        let exp_start = k;
        while k < b.len() && b[k].is_ascii_digit() {
            k += 1;
        }
        if k == exp_start {
            return false;
        }
    }
    k == b.len()
}

/// Normal doubles and zero only. A written zero (`0.0`, `0e-9`) is kept, but a number that
/// underflows to zero or to a subnormal would change value silently, so it is refused like one
/// that overflows.
fn number<'a>(at: &'a str, text: &str) -> Result<f64, Err<Expect<'a>>> {
    let written_zero = || text.bytes().take_while(|b| !matches!(b, b'e' | b'E')).all(|b| !(b'1'..=b'9').contains(&b));
    match text.parse::<f64>() {
        Ok(x) if x.is_normal() || (x == 0.0 && written_zero()) => Ok(x),
        _ => Err(Err::Failure(Expect { at, what: format!("{NUMBER_RANGE}, found {text}") })),
    }
}

pub const NUMBER_RANGE: &str = "a number of magnitude 2.2250738585072014e-308 to 1.7976931348623157e308, or zero";

/// A value and its raw text when quoted (table rows are read from the raw text).
fn value(i: &str) -> Res<'_, (Value, Option<&str>)> {
    if i.starts_with('"') {
        let (rest, (text, raw)) = quoted(i)?;
        return Ok((rest, (Value::Quoted(text), Some(raw))));
    }
    let (rest, token) = match bare(i) {
        Ok(r) => r,
        Err(_) => return fail(i, "a value"),
    };
    if looks_numeric(token) {
        return Ok((rest, (Value::Number(number(i, token)?), None)));
    }
    Ok((rest, (Value::Bare(token.to_string()), None)))
}

/// Argument list after the opening parenthesis, up to and including the closing one.
fn arguments(i: &str) -> Res<'_, Vec<(Value, Option<&str>, &str)>> {
    let mut list = Vec::new();
    let (mut i, _) = space(i)?;
    if let Some(rest) = i.strip_prefix(')') {
        return Ok((rest, list));
    }
    loop {
        let start = i;
        let (rest, (v, raw)) = value(i)?;
        list.push((v, raw, start));
        let (rest, _) = space(rest)?;
        if let Some(rest) = rest.strip_prefix(',') {
            let (rest, _) = space(rest)?;
            i = rest;
        } else if let Some(rest) = rest.strip_prefix(')') {
            return Ok((rest, list));
        } else {
            return fail(rest, ", or ) in the argument list");
        }
    }
}

// TABLES

fn is_table_name(name: &str) -> bool {
    matches!(name, "index_1" | "index_2" | "index_3" | "values")
}

fn table_row<'a>(raw: &'a str, start: &'a str) -> Result<Vec<f64>, Err<Expect<'a>>> {
    // Positions inside the string point at the opening quote plus the raw offset.
    let body = &start[1..];
    let mut row = Vec::new();
    let mut offset = 0;
    for item in raw.split(',') {
        let lead = item.len() - item.trim_start().len();
        let at = &body[offset + lead..];
        let text = item.trim();
        if !looks_numeric(text) {
            return Err(Err::Failure(Expect { at, what: format!("a number in the table, found \"{text}\"") }));
        }
        row.push(number(at, text)?);
        offset += item.len() + 1;
    }
    Ok(row)
}

// STATEMENTS

#[derive(Default)]
struct Reader {
    depth: usize,
    templates: HashMap<String, Vec<(String, Option<Shape>)>>, // by name: kind and shape
}

/// Where the `values` and `index_N` statements of the group being read begin.
#[derive(Default)]
struct Site<'a> {
    values: Option<&'a str>,
    rows: Vec<&'a str>,
    index: [Option<&'a str>; 3],
}

/// Statement end: a semicolon, or a line end, closing brace or end of file when it is left out.
fn statement_end<'a>(i: &'a str, name: &str) -> Res<'a, ()> {
    let (rest, newline) = space_lines(i)?;
    if let Some(after) = rest.strip_prefix(';') {
        return Ok((after, ()));
    }
    if newline || rest.is_empty() || rest.starts_with('}') {
        return Ok((rest, ()));
    }
    fail(rest, format!("; after {name}"))
}

/// A group from its argument list on; `start` is where its name begins.
fn group_after_name<'a>(i: &'a str, start: &'a str, kind: &str, parent: &str, reader: &mut Reader) -> Res<'a, Group> {
    if reader.depth >= MAX_DEPTH {
        return fail(
            start,
            format!("at most {MAX_DEPTH} levels of nested groups, found group {kind} at level {}", reader.depth + 1),
        );
    }
    let (i, _) = match char::<_, Expect>('(')(i) {
        Ok(r) => r,
        Err(_) => return fail(i, format!("( after {kind}")),
    };
    let (i, args) = arguments(i)?;
    let (i, _) = space(i)?;
    if !i.starts_with('{') {
        return fail(i, format!("{{ to open group {kind}"));
    }
    let args = args.into_iter().map(|(v, _, _)| v).collect();
    let mut group = Group { kind: kind.to_string(), args, statements: Vec::new() };

    reader.depth += 1;
    let body = body(&i[1..], &group, reader);
    reader.depth -= 1;
    let (i, (statements, site)) = body?;
    group.statements = statements;

    if site.values.is_some() {
        check_shape(&group, parent, &site, reader)?;
    }
    if reader.depth == 1 && kind.ends_with("_template") {
        if let Some(name) = group.name() {
            let shape = template_shape(&group);
            let entry = reader.templates.entry(name.to_string()).or_default();
            entry.retain(|(k, _)| k != kind);
            entry.push((kind.to_string(), shape));
        }
    }
    Ok((i, group))
}

fn body<'a>(mut i: &'a str, owner: &Group, reader: &mut Reader) -> Res<'a, (Vec<Statement>, Site<'a>)> {
    let mut statements = Vec::new();
    let mut site = Site::default();
    loop {
        let (rest, _) = space(i)?;
        i = rest;
        if let Some(rest) = i.strip_prefix('}') {
            return Ok((rest, (statements, site)));
        }
        if i.is_empty() {
            return fail(i, format!("}} to close group {}", owner.label()));
        }

        let start = i;
        let (rest, name) = match identifier(i) {
            Ok(r) => r,
            Err(_) => return fail(i, "an attribute or group name"),
        };
        let (rest, _) = space(rest)?;

        // simple attribute
        if let Some(rest) = rest.strip_prefix(':') {
            let (rest, _) = space(rest)?;
            let (rest, (value, _)) = value(rest)?;
            let (rest, _) = statement_end(rest, name)?;
            statements.push(Statement::Simple { name: name.to_string(), value });
            i = rest;
            continue;
        }

        if !rest.starts_with('(') {
            return fail(rest, format!(": or ( after {name}"));
        }
        let (after_args, args) = arguments(&rest[1..])?;
        let (look, _) = space(after_args)?;

        // child group
        if look.starts_with('{') {
            let (rest, group) = group_after_name(rest, start, name, &owner.kind, reader)?;
            statements.push(Statement::Group(group));

            // Some writers put a semicolon after the closing brace; it is dropped.
            let (after, _) = space(rest)?;
            i = after.strip_prefix(';').unwrap_or(rest);
            continue;
        }

        // define, table or complex attribute
        let (rest, _) = statement_end(after_args, name)?;
        match name {
            "values" if site.values.is_none() => {
                site.values = Some(start);
                site.rows = args.iter().map(|(_, _, at)| *at).collect();
            }
            "index_1" | "index_2" | "index_3" => {
                let axis = usize::from(name.as_bytes()[6] - b'1');
                site.index[axis].get_or_insert(start);
            }
            _ => {}
        }
        let statement = if name == "define" {
            Statement::Define(args.into_iter().map(|(v, _, _)| v).collect())
        } else if is_table_name(name) && !args.is_empty() && args.iter().all(|(_, raw, _)| raw.is_some()) {
            let mut rows = Vec::with_capacity(args.len());
            for (_, raw, start) in &args {
                rows.push(table_row(raw.unwrap_or(""), start)?);
            }
            Statement::Table { name: name.to_string(), rows }
        } else {
            Statement::Complex { name: name.to_string(), values: args.into_iter().map(|(v, _, _)| v).collect() }
        };
        statements.push(statement);
        i = rest;
    }
}

// TABLE SHAPES
// A values table must match its indices as OpenSTA 3.1.0 reads it (messages 1259 to 1261 of its
// Liberty reader). Each axis is the table's own index_N where it has one, else its template's.
// Three axes give index_1 times index_2 rows of index_3 values, two give index_1 rows of index_2
// values, one gives a single row of index_1 values, and none a single value (the built-in
// `scalar` template). A table whose template OpenSTA would not find, or whose template names an
// axis variable that OpenSTA does not know, is not checked, because OpenSTA reads no shape there
// either. An index_N that the template has no variable_N for is refused, since OpenSTA crashes
// on it.

const AXIS_VARIABLES: [&str; 18] = [
    "total_output_net_capacitance",
    "equal_or_opposite_output_net_capacitance",
    "input_net_transition",
    "input_transition_time",
    "related_pin_transition",
    "constrained_pin_transition",
    "output_pin_transition",
    "connect_delay",
    "related_out_total_output_net_capacitance",
    "time",
    "iv_output_voltage",
    "input_noise_width",
    "input_noise_height",
    "input_voltage",
    "output_voltage",
    "path_depth",
    "path_distance",
    "normalized_voltage",
];

/// Length of each axis that a template declares with `variable_N`.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Shape([Option<usize>; 3]);

const SCALAR: Shape = Shape([None; 3]);

/// Values in one argument as OpenSTA counts them: a number is one, and a string holds those of
/// its words (split at blanks, commas and braces) that read as numbers.
fn values_in(argument: &Value) -> usize {
    match argument {
        Value::Number(_) => 1,
        Value::Quoted(text) | Value::Bare(text) => {
            text.split([' ', ',', '{', '}']).filter(|word| !word.is_empty() && word.parse::<f64>().is_ok()).count()
        }
    }
}

fn row_lengths(statement: &Statement) -> Vec<usize> {
    match statement {
        Statement::Table { rows, .. } => rows.iter().map(Vec::len).collect(),
        Statement::Complex { values, .. } => values.iter().map(values_in).collect(),
        _ => Vec::new(),
    }
}

fn value_count(statement: &Statement) -> usize {
    row_lengths(statement).iter().sum()
}

fn find_statement<'g>(group: &'g Group, name: &str) -> Option<&'g Statement> {
    group
        .statements
        .iter()
        .find(|s| matches!(s, Statement::Table { .. } | Statement::Complex { .. }) && s.name() == name)
}

/// None when the template uses a fourth axis or a variable outside OpenSTA's list.
fn template_shape(template: &Group) -> Option<Shape> {
    if template.simple("variable_4").is_some() {
        return None;
    }
    let mut axes = [None; 3];
    for (n, axis) in axes.iter_mut().enumerate() {
        let Some(variable) = template.simple(&format!("variable_{}", n + 1)) else { continue };
        if !variable.as_str().is_some_and(|v| AXIS_VARIABLES.contains(&v)) {
            return None;
        }
        *axis = Some(find_statement(template, &format!("index_{}", n + 1)).map_or(0, value_count));
    }
    Some(Shape(axes))
}

/// Template kind that OpenSTA 3.1.0 looks in for this table group, for the groups that it reads
/// as tables at all. It reads no other table, so no other is checked here either.
fn template_kind(parent: &str, kind: &str) -> Option<&'static str> {
    const TIMING: [&str; 12] = [
        "cell_rise",
        "cell_fall",
        "rise_transition",
        "fall_transition",
        "rise_constraint",
        "fall_constraint",
        "receiver_capacitance_rise",
        "receiver_capacitance_fall",
        "receiver_capacitance1_rise",
        "receiver_capacitance1_fall",
        "receiver_capacitance2_rise",
        "receiver_capacitance2_fall",
    ];
    const STATISTICS: [&str; 4] = ["ocv_sigma_", "ocv_std_dev_", "ocv_mean_shift_", "ocv_skewness_"];
    const MEASURES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
    let statistic =
        || STATISTICS.iter().any(|prefix| kind.strip_prefix(prefix).is_some_and(|measure| MEASURES.contains(&measure)));
    match parent {
        "timing" if TIMING.contains(&kind) || statistic() => Some("lu_table_template"),
        "library"
            if matches!(
                kind,
                "normalized_driver_waveform" | "rise_transition_degradation" | "fall_transition_degradation"
            ) =>
        {
            Some("lu_table_template")
        }
        "internal_power" if matches!(kind, "rise_power" | "fall_power" | "power") => Some("power_lut_template"),
        "output_current_rise" | "output_current_fall" if kind == "vector" => Some("output_current_template"),
        "ocv_derate" if kind == "ocv_derate_factors" => Some("ocv_table_template"),
        _ => None,
    }
}

/// The template's shape; None when OpenSTA would not find it, or could not read it.
fn find_template(name: &str, kind: &str, reader: &Reader) -> Option<Shape> {
    let defined = reader.templates.get(name).map(Vec::as_slice).unwrap_or_default();
    match defined.iter().find(|(k, _)| k == kind) {
        Some((_, shape)) => *shape,
        None if name == "scalar" => Some(SCALAR),
        None => None,
    }
}

const INDEX: [&str; 3] = ["index_1", "index_2", "index_3"];

fn check_shape<'a>(group: &Group, parent: &str, site: &Site<'a>, reader: &Reader) -> Result<(), Err<Expect<'a>>> {
    let Some(values_at) = site.values else { return Ok(()) };
    let Some(template) = group.args.first().and_then(Value::as_str) else { return Ok(()) };
    if find_statement(group, "index_4").is_some() {
        return Ok(());
    }
    let Some(template_kind) = template_kind(parent, &group.kind) else { return Ok(()) };
    let Some(shape) = find_template(template, template_kind, reader) else { return Ok(()) };
    let refuse = |at: &'a str, what: String| Err(Err::Failure(Expect { at, what }));

    // each axis: its length, and whether the table gives it itself
    let mut axes: [Option<(usize, bool)>; 3] = [None; 3];
    for (n, axis) in axes.iter_mut().enumerate() {
        let own = find_statement(group, INDEX[n]).map(value_count).filter(|&count| count > 0);
        *axis = match (own, shape.0[n]) {
            (Some(_), None) => {
                let at = site.index[n].unwrap_or(values_at);
                let label = group.label();
                return refuse(
                    at,
                    format!("no {} in {label}, because template {template} has no variable_{}", INDEX[n], n + 1),
                );
            }
            (Some(count), Some(_)) => Some((count, true)),
            (None, Some(count)) => Some((count, false)),
            (None, None) => None,
        };
        if let Some((0, _)) = axis {
            let label = group.label();
            let what = format!("{} values for {label}, since neither it nor template {template} gives any", INDEX[n]);
            return refuse(values_at, what);
        }
    }
    let (rows, columns) = match axes {
        [Some((a, _)), Some((b, _)), Some((c, _))] => (a * b, c),
        [Some((a, _)), Some((b, _)), None] => (a, b),
        [Some((a, _)), None, _] => (1, a),
        [None, None, None] => (1, 1),
        _ => return Ok(()),
    };

    let Some(values) = find_statement(group, "values") else { return Ok(()) };
    let lengths = row_lengths(values);
    let wrong_row = lengths.iter().position(|&length| length != columns);
    if wrong_row.is_none() && lengths.len() == rows {
        return Ok(());
    }

    // the message, which names where each count comes from
    let source = |n: usize| match axes[n] {
        Some((_, true)) => format!("its own {}", INDEX[n]),
        _ => format!("{} of template {template}", INDEX[n]),
    };
    let (rows_from, columns_from) = match axes {
        [Some((a, _)), Some((b, _)), Some(_)] => (
            format!("one for each pair of values of {} and {} ({a} by {b})", source(0), source(1)),
            format!("one for each value of {}", source(2)),
        ),
        [Some(_), Some(_), None] => {
            (format!("one for each value of {}", source(0)), format!("one for each value of {}", source(1)))
        }
        [Some(_), None, _] => ("which has one index".to_string(), format!("one for each value of {}", source(0))),
        _ => ("which has no index".to_string(), "which has no index".to_string()),
    };
    let counted = |n: usize, what: &str| if n == 1 { format!("1 {what}") } else { format!("{n} {what}s") };
    let label = group.label();
    if let Some(k) = wrong_row {
        let at = site.rows.get(k).copied().unwrap_or(values_at);
        let found = lengths[k];
        return refuse(
            at,
            format!("{} in row {k} of {label}, {columns_from}, found {found}", counted(columns, "value")),
        );
    }
    refuse(values_at, format!("{} of values in {label}, {rows_from}, found {}", counted(rows, "row"), lengths.len()))
}
