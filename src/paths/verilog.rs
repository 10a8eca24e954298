use std::collections::BTreeSet;

// NETLIST

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, Option<String>)>, // pin and net, None for `.Y()`
}

#[derive(Clone, Debug, PartialEq)]
pub struct Module {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Module {
    pub fn is_net(&self, name: &str) -> bool {
        [&self.inputs, &self.outputs, &self.wires].iter().any(|names| names.iter().any(|net| net == name))
    }
}

// TOKENS

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let mut out = Vec::new();
    let characters: Vec<char> = text.chars().collect();
    let mut line = 1;
    let mut index = 0;
    while index < characters.len() {
        let character = characters[index];
        let next = characters.get(index + 1).copied();
        if character == '\n' {
            line += 1;
            index += 1;
        } else if character.is_whitespace() {
            index += 1;
        } else if character == '/' && next == Some('/') {
            while index < characters.len() && characters[index] != '\n' {
                index += 1;
            }
        } else if character == '/' && next == Some('*') {
            let start = line;
            index += 2;
            loop {
                match (characters.get(index), characters.get(index + 1)) {
                    (Some('*'), Some('/')) => break,
                    (Some(inside), _) => {
                        if *inside == '\n' {
                            line += 1;
                        }
                        index += 1;
                    }
                    (None, _) => return Err(format!("line {start}: comment is not closed")),
                }
            }
            index += 2;
        } else if character.is_ascii_alphabetic() || character == '_' {
            let start = index;
            while index < characters.len() && (characters[index].is_ascii_alphanumeric() || characters[index] == '_') {
                index += 1;
            }
            out.push((Token::Word(characters[start..index].iter().collect()), line));
        } else if "(),;.".contains(character) {
            out.push((Token::Mark(character), line));
            index += 1;
        } else {
            return Err(format!("line {line}: unexpected character {character:?} (only named scalar nets are read)"));
        }
    }
    Ok(out)
}

// PARSER

struct Reader {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Reader {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map(|(_, line)| *line).unwrap_or(1)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(token, _)| token)
    }

    fn fail<T>(&self, what: &str) -> Result<T, String> {
        let found = match self.peek() {
            Some(Token::Word(word)) => format!("`{word}`"),
            Some(Token::Mark(mark)) => format!("`{mark}`"),
            None => "the end of the file".to_string(),
        };
        Err(format!("line {}: expected {what}, found {found}", self.line()))
    }

    fn word(&mut self, what: &str) -> Result<String, String> {
        match self.peek() {
            Some(Token::Word(word)) => {
                let word = word.clone();
                self.at += 1;
                Ok(word)
            }
            _ => self.fail(what),
        }
    }

    fn mark(&mut self, mark: char) -> Result<(), String> {
        if self.peek() == Some(&Token::Mark(mark)) {
            self.at += 1;
            Ok(())
        } else {
            self.fail(&format!("`{mark}`"))
        }
    }

    fn takes(&mut self, mark: char) -> bool {
        let found = self.peek() == Some(&Token::Mark(mark));
        if found {
            self.at += 1;
        }
        found
    }

    /// Names separated by commas up to the closing mark, which is taken too.
    fn names(&mut self, close: char) -> Result<Vec<String>, String> {
        let mut names = vec![self.word("a name")?];
        while self.takes(',') {
            names.push(self.word("a name")?);
        }
        self.mark(close)?;
        Ok(names)
    }

    fn instance(&mut self, cell: String) -> Result<Instance, String> {
        let name = self.word("an instance name")?;
        self.mark('(')?;
        let mut pins = Vec::new();
        if !self.takes(')') {
            loop {
                self.mark('.')?;
                let pin = self.word("a pin name")?;
                self.mark('(')?;
                let net = if self.takes(')') {
                    None
                } else {
                    let net = self.word("a net name")?;
                    self.mark(')')?;
                    Some(net)
                };
                pins.push((pin, net));
                if !self.takes(',') {
                    break;
                }
            }
            self.mark(')')?;
        }
        self.mark(';')?;
        Ok(Instance { cell, name, pins })
    }

    fn module(&mut self) -> Result<(Module, Vec<String>), String> {
        let name = self.word("a module name")?;
        let ports = if self.takes('(') { self.names(')')? } else { Vec::new() };
        self.mark(';')?;
        let mut module =
            Module { name, inputs: Vec::new(), outputs: Vec::new(), wires: Vec::new(), instances: Vec::new() };
        loop {
            let line = self.line();
            let word = self.word("a declaration, an instance or endmodule")?;
            match word.as_str() {
                "endmodule" => return Ok((module, ports)),
                "input" => module.inputs.extend(self.names(';')?),
                "output" => module.outputs.extend(self.names(';')?),
                "wire" => module.wires.extend(self.names(';')?),
                "module" | "inout" | "assign" | "reg" | "always" | "initial" => {
                    return Err(format!("line {line}: `{word}` is not read in a structural path netlist"))
                }
                _ => module.instances.push(self.instance(word)?),
            }
        }
    }
}

// CHECKS

fn check(module: &Module, ports: &[String]) -> Result<(), String> {
    let context = |text: String| format!("module {}: {text}", module.name);
    let mut nets = BTreeSet::new();
    for name in module.inputs.iter().chain(&module.outputs).chain(&module.wires) {
        if !nets.insert(name.as_str()) {
            return Err(context(format!("net {name} is declared twice")));
        }
    }
    for port in ports {
        if !module.inputs.contains(port) && !module.outputs.contains(port) {
            return Err(context(format!("port {port} is declared neither input nor output")));
        }
    }
    for name in module.inputs.iter().chain(&module.outputs) {
        if !ports.contains(name) {
            return Err(context(format!("{name} is declared as a port but is not in the port list")));
        }
    }
    let mut names = BTreeSet::new();
    for instance in &module.instances {
        if !names.insert(instance.name.as_str()) {
            return Err(context(format!("instance {} appears twice", instance.name)));
        }
        let mut pins = BTreeSet::new();
        for (pin, net) in &instance.pins {
            if !pins.insert(pin.as_str()) {
                return Err(context(format!("{}: pin {pin} is connected twice", instance.name)));
            }
            if let Some(net) = net {
                if !nets.contains(net.as_str()) {
                    return Err(context(format!("{}/{pin}: net {net} is not declared", instance.name)));
                }
            }
        }
    }
    Ok(())
}

/// Reads the structural module `top` from Verilog text: scalar ports and wires, and cell
/// instances with named connections only.
pub fn read_module(text: &str, top: &str) -> Result<Module, String> {
    let mut reader = Reader { tokens: tokens(text)?, at: 0 };
    let mut found = None;
    while reader.peek().is_some() {
        if reader.word("module")? != "module" {
            reader.at -= 1;
            return reader.fail("module");
        }
        let (module, ports) = reader.module()?;
        check(&module, &ports)?;
        if module.name == top {
            if found.is_some() {
                return Err(format!("module {top} is defined twice"));
            }
            found = Some(module);
        }
    }
    found.ok_or_else(|| format!("no module {top}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "// two stages
module two (a, s, y);
  input a, s;
  output y;
  wire n1, spare; /* fanout output */
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 f1 (.A(n1), .Y());
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(n1), .A2(s), .B1(s), .B2(s), .C1(s), .Y(y));
endmodule
";

    #[test]
    fn reads_ports_wires_and_instances() {
        let module = read_module(GOOD, "two").unwrap();
        assert_eq!(module.inputs, ["a", "s"]);
        assert_eq!(module.outputs, ["y"]);
        assert_eq!(module.wires, ["n1", "spare"]);
        assert_eq!(module.instances.len(), 3);
        assert_eq!(module.instances[1].pins[1], ("Y".to_string(), None));
        assert_eq!(module.instances[2].pins[0], ("A1".to_string(), Some("n1".to_string())));
    }

    #[test]
    fn garbled_netlists_are_refused() {
        let cases = [
            (GOOD.replace("endmodule", ""), "expected a declaration"),
            (GOOD.replace(".Y(n1));", ".Y(n1))"), "expected `;`"),
            (GOOD.replace("(.A(a), .Y(n1))", "(a, n1)"), "expected `.`"),
            (GOOD.replace("wire n1", "wire [1:0] n1"), "unexpected character '['"),
            (GOOD.replace(".A(n1), .Y()", ".A(n9), .Y()"), "net n9 is not declared"),
            (GOOD.replace("input a, s;", "input a;"), "port s is declared neither"),
            (GOOD.replace("f1 (", "u1 ("), "instance u1 appears twice"),
            (GOOD.replace(".B2(s)", ".B1(s)"), "pin B1 is connected twice"),
            (GOOD.replace("/* fanout output */", "/* fanout output"), "comment is not closed"),
            (GOOD.replace("wire", "assign"), "is not read in a structural path netlist"),
            (format!("{GOOD}{GOOD}"), "defined twice"),
            (GOOD.to_string().replace("module two", "modul two"), "expected module"),
        ];
        for (text, message) in cases {
            let error = read_module(&text, "two").unwrap_err();
            assert!(error.contains(message), "{error} should say {message}");
        }
        assert!(read_module(GOOD, "nokit").unwrap_err().contains("no module nokit"));
        assert!(read_module("", "two").is_err());
    }
}
