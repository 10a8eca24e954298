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

pub fn parse_str(text: &str, file: &str) -> Result<Group, ParseError> {
    let located = |e: Expect| {
        let offset = text.len() - e.at.len();
        let before = &text[..offset];
        let line = before.matches('\n').count() + 1;
        let line_start = before.rfind('\n').map(|p| p + 1).unwrap_or(0);
        let column = text[line_start..offset].chars().count() + 1;
        ParseError { file: file.to_string(), line, column, expected: e.what }
    };

    let result = (|| {
        let (rest, _) = space(text)?;
        let (rest, name) = match identifier(rest) {
            Ok(r) => r,
            Err(_) => return fail(rest, "a library group"),
        };
        let (rest, _) = space(rest)?;
        let (rest, group) = group_after_name(rest, name)?;
        let (rest, _) = space(rest)?;
        if !rest.is_empty() {
            return fail(rest, "end of file after the library group");
        }
        Ok((rest, group))
    })();

    match result {
        Ok((_, group)) => Ok(group),
        Err(Err::Error(e)) | Err(Err::Failure(e)) => Err(located(e)),
        Err(Err::Incomplete(_)) => Err(located(Expect { at: "", what: "more input".into() })),
    }
}

pub fn parse_file(path: &Path) -> Result<Group, ParseError> {
    let name = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| ParseError {
        file: name.clone(),
        line: 0,
        column: 0,
        expected: format!("a readable UTF-8 file ({e})"),
    })?;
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

fn number<'a>(at: &'a str, text: &str) -> Result<f64, Err<Expect<'a>>> {
    match text.parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x),
        _ => Err(Err::Failure(Expect { at, what: format!("a finite number, found {text}") })),
    }
}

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

fn group_after_name<'a>(i: &'a str, kind: &str) -> Res<'a, Group> {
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
    let (i, statements) = body(&i[1..], &group)?;
    group.statements = statements;
    Ok((i, group))
}

fn body<'a>(mut i: &'a str, owner: &Group) -> Res<'a, Vec<Statement>> {
    let mut statements = Vec::new();
    loop {
        let (rest, _) = space(i)?;
        i = rest;
        if let Some(rest) = i.strip_prefix('}') {
            return Ok((rest, statements));
        }
        if i.is_empty() {
            return fail(i, format!("}} to close group {}", owner.label()));
        }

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
            let (rest, group) = group_after_name(rest, name)?;
            statements.push(Statement::Group(group));

            // Some writers put a semicolon after the closing brace; it is dropped.
            let (after, _) = space(rest)?;
            i = after.strip_prefix(';').unwrap_or(rest);
            continue;
        }

        // define, table or complex attribute
        let (rest, _) = statement_end(after_args, name)?;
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
