#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Number(f64),
    Quoted(String),
    Bare(String),
}

#[derive(Clone, Debug, PartialEq)]
pub enum Statement {
    Simple { name: String, value: Value },
    Complex { name: String, values: Vec<Value> },
    Table { name: String, rows: Vec<Vec<f64>> }, // index_N and values, one row a quoted string
    Define(Vec<Value>),
    Group(Group),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub statements: Vec<Statement>,
}

// VALUES

impl std::fmt::Display for Value {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Value::Number(x) => f.write_str(&super::write::format_number(*x)),
            Value::Quoted(s) => write!(f, "\"{s}\""),
            Value::Bare(s) => f.write_str(s),
        }
    }
}

impl Value {
    pub fn as_f64(&self) -> Option<f64> {
        match self {
            Value::Number(x) => Some(*x),
            _ => None,
        }
    }

    /// Text of a quoted or bare value; numbers have no text form here.
    pub fn as_str(&self) -> Option<&str> {
        match self {
            Value::Quoted(s) | Value::Bare(s) => Some(s),
            Value::Number(_) => None,
        }
    }
}

impl Statement {
    pub fn name(&self) -> &str {
        match self {
            Statement::Simple { name, .. } | Statement::Complex { name, .. } | Statement::Table { name, .. } => name,
            Statement::Define(_) => "define",
            Statement::Group(g) => &g.kind,
        }
    }
}

// GROUPS

impl Group {
    pub fn new(kind: &str, args: Vec<Value>) -> Group {
        Group { kind: kind.to_string(), args, statements: Vec::new() }
    }

    /// First argument, quoted or bare.
    pub fn name(&self) -> Option<&str> {
        self.args.first().and_then(Value::as_str)
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.statements.iter().filter_map(move |s| match s {
            Statement::Group(g) if g.kind == kind => Some(g),
            _ => None,
        })
    }

    pub fn groups_mut<'a>(&'a mut self, kind: &'a str) -> impl Iterator<Item = &'a mut Group> + 'a {
        self.statements.iter_mut().filter_map(move |s| match s {
            Statement::Group(g) if g.kind == kind => Some(g),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.statements.iter().find_map(|s| match s {
            Statement::Group(g) if g.kind == kind && g.name() == Some(name) => Some(g),
            _ => None,
        })
    }

    pub fn group_mut(&mut self, kind: &str, name: &str) -> Option<&mut Group> {
        self.statements.iter_mut().find_map(|s| match s {
            Statement::Group(g) if g.kind == kind && g.name() == Some(name) => Some(g),
            _ => None,
        })
    }

    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.statements.iter().find_map(|s| match s {
            Statement::Simple { name: n, value } if n == name => Some(value),
            _ => None,
        })
    }

    pub fn simple_mut(&mut self, name: &str) -> Option<&mut Value> {
        self.statements.iter_mut().find_map(|s| match s {
            Statement::Simple { name: n, value } if n == name => Some(value),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&Vec<Value>> {
        self.statements.iter().find_map(|s| match s {
            Statement::Complex { name: n, values } if n == name => Some(values),
            _ => None,
        })
    }

    pub fn table(&self, name: &str) -> Option<&Vec<Vec<f64>>> {
        self.statements.iter().find_map(|s| match s {
            Statement::Table { name: n, rows } if n == name => Some(rows),
            _ => None,
        })
    }

    pub fn table_mut(&mut self, name: &str) -> Option<&mut Vec<Vec<f64>>> {
        self.statements.iter_mut().find_map(|s| match s {
            Statement::Table { name: n, rows } if n == name => Some(rows),
            _ => None,
        })
    }

    /// Replaces the first simple attribute of that name, or appends one.
    pub fn set_simple(&mut self, name: &str, value: Value) {
        match self.simple_mut(name) {
            Some(v) => *v = value,
            None => self.statements.push(Statement::Simple { name: name.to_string(), value }),
        }
    }

    /// Label used in paths and messages, such as `cell(sky130_fd_sc_hd__inv_1)`.
    pub fn label(&self) -> String {
        format!("{}({})", self.kind, self.name().unwrap_or(""))
    }
}
