#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Clone, Debug, PartialEq, Eq)]
enum Token {
    Name(String),
    Const(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

// TOKENS

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let token = match c {
            ' ' | '\t' | '\n' | '\r' => {
                i += 1;
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
                let word: String = chars[start..i].iter().collect();
                let token = match word.as_str() {
                    "0" => Token::Const(false),
                    "1" => Token::Const(true),
                    w if w.starts_with(|c: char| c.is_ascii_digit()) => {
                        return Err(format!("bad name `{}` at column {} in `{}`", w, start + 1, text))
                    }
                    _ => Token::Name(word),
                };
                tokens.push((token, start));
                continue;
            }
            other => return Err(format!("unexpected character `{}` at column {} in `{}`", other, i + 1, text)),
        };
        tokens.push((token, i));
        i += 1;
    }
    Ok(tokens)
}

// PARSER

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<(Token, usize)>,
    position: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position).map(|(token, _)| token)
    }

    fn fail(&self, expected: &str) -> String {
        match self.tokens.get(self.position) {
            Some((token, column)) => {
                format!("expected {} at column {} in `{}`, found {:?}", expected, column + 1, self.text, token)
            }
            None => format!("expected {} at the end of `{}`", expected, self.text),
        }
    }

    fn or_level(&mut self) -> Result<Expr, String> {
        let mut left = self.and_level()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            let right = self.and_level()?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn and_level(&mut self) -> Result<Expr, String> {
        let mut left = self.xor_level()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                Some(Token::Name(_)) | Some(Token::Const(_)) | Some(Token::Not) | Some(Token::Open) => {}
                _ => break,
            }
            let right = self.xor_level()?;
            left = Expr::And(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn xor_level(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            let right = self.unary()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let mut expr = if self.peek() == Some(&Token::Not) {
            self.position += 1;
            Expr::Not(Box::new(self.unary()?))
        } else {
            self.primary()?
        };
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }

    fn primary(&mut self) -> Result<Expr, String> {
        match self.peek().cloned() {
            Some(Token::Name(name)) => {
                self.position += 1;
                Ok(Expr::Var(name))
            }
            Some(Token::Const(value)) => {
                self.position += 1;
                Ok(Expr::Const(value))
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or_level()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(self.fail("`)`"));
                }
                self.position += 1;
                Ok(inner)
            }
            _ => Err(self.fail("a pin name, a constant, `!` or `(`")),
        }
    }
}

/// Precedence, highest first: `!` and `'`, then `^`, then `&` `*` and a space, then `|` `+`.
/// Two operands written side by side (`A B`, `A (B)`, `A' B`) are an AND. Bus indices are not accepted.
pub fn parse(text: &str) -> Result<Expr, String> {
    let tokens = tokenize(text)?;
    if tokens.is_empty() {
        return Err("empty function".to_string());
    }
    let mut parser = Parser { text, tokens, position: 0 };
    let expr = parser.or_level()?;
    if parser.position != parser.tokens.len() {
        return Err(parser.fail("an operator or the end"));
    }
    Ok(expr)
}

// EVALUATION

impl Expr {
    pub fn eval(&self, values: &dyn Fn(&str) -> Option<bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(value) => *value,
            Expr::Var(name) => values(name).ok_or_else(|| format!("no value for pin `{}`", name))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }

    pub fn variables(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names.sort();
        names.dedup();
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => names.push(name.clone()),
            Expr::Not(inner) => inner.collect(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // Pin Y functions copied from sky130_fd_sc_hd__tt_025C_1v80.lib
    const CLKINV_8: &str = "(!A)";
    const A221OI_1: &str = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";

    fn lookup<'a>(pairs: &'a [(&'a str, bool)]) -> impl Fn(&str) -> Option<bool> + 'a {
        move |name| pairs.iter().find(|(pin, _)| *pin == name).map(|(_, value)| *value)
    }

    fn eval_with(text: &str, pairs: &[(&str, bool)]) -> bool {
        parse(text).unwrap().eval(&lookup(pairs)).unwrap()
    }

    #[test]
    fn clkinv_8_inverts() {
        let expr = parse(CLKINV_8).unwrap();
        assert_eq!(expr.variables(), vec!["A"]);
        assert!(expr.eval(&lookup(&[("A", false)])).unwrap());
        assert!(!expr.eval(&lookup(&[("A", true)])).unwrap());
    }

    #[test]
    fn a221oi_1_truth_table() {
        let kit = parse(A221OI_1).unwrap();
        let reference = parse("!((A1&A2)|(B1&B2)|C1)").unwrap();
        assert_eq!(kit.variables(), vec!["A1", "A2", "B1", "B2", "C1"]);
        let names = ["A1", "A2", "B1", "B2", "C1"];
        let mut ones = 0;
        for code in 0..32u32 {
            let values = move |name: &str| names.iter().position(|n| *n == name).map(|bit| code >> bit & 1 == 1);
            let y = kit.eval(&values).unwrap();
            assert_eq!(y, reference.eval(&values).unwrap(), "code {code:05b}");
            ones += y as u32;
        }
        assert_eq!(ones, 9);
    }

    /// Function of pin Y in one cell of the kit's tt Liberty, found by text search.
    fn kit_function(cell: &str) -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit");
        let path = format!("{root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
        let cell_at = text.find(&format!("cell (\"{cell}\")")).expect("cell in the kit Liberty");
        let pin_at = cell_at + text[cell_at..].find("pin (\"Y\")").expect("pin Y");
        let function_at = pin_at + text[pin_at..].find("function : \"").expect("function of Y") + 12;
        let end = function_at + text[function_at..].find('"').unwrap();
        text[function_at..end].to_string()
    }

    #[test]
    fn literals_match_the_kit() {
        assert_eq!(kit_function("sky130_fd_sc_hd__clkinv_8"), CLKINV_8);
        assert_eq!(kit_function("sky130_fd_sc_hd__a221oi_1"), A221OI_1);
    }

    #[test]
    fn operators_and_spellings() {
        let pairs = [("A", true), ("B", false), ("C", true)];
        assert!(!eval_with("A'", &pairs));
        assert!(!eval_with("A * B", &pairs));
        assert!(!eval_with("A B", &pairs));
        assert!(eval_with("A C", &pairs));
        assert!(eval_with("A + B", &pairs));
        assert!(eval_with("A ^ B", &pairs));
        assert!(!eval_with("A ^ C", &pairs));
        assert!(eval_with("1", &pairs));
        assert!(!eval_with("0", &pairs));
        assert!(eval_with("(A)(C)", &pairs));
        assert!(eval_with("A' B + C", &pairs));
        assert!(eval_with("!B !B", &pairs));
        assert!(eval_with("(A B)'", &pairs));
        assert!(eval_with("pin_2", &[("pin_2", true)]));
    }

    #[test]
    fn precedence() {
        // AND above OR in both spellings
        assert_eq!(parse("A | B & C").unwrap(), parse("A | (B & C)").unwrap());
        assert_eq!(parse("A + B C").unwrap(), parse("A + (B C)").unwrap());
        // XOR above AND
        assert_eq!(parse("A & B ^ C").unwrap(), parse("A & (B ^ C)").unwrap());
        assert_eq!(parse("A ^ B & C").unwrap(), parse("(A ^ B) & C").unwrap());
        // NOT above XOR, prime binds to its operand
        assert_eq!(parse("!A ^ B").unwrap(), parse("(!A) ^ B").unwrap());
        assert_eq!(parse("A ^ B'").unwrap(), parse("A ^ (!B)").unwrap());
        assert_eq!(parse("A | B & C | D").unwrap(), parse("A | (B & C) | D").unwrap());
        let pairs = [("A", true), ("B", true), ("C", false)];
        assert!(eval_with("A | B & C", &pairs));
        assert!(!eval_with("(A | B) & C", &pairs));
    }

    #[test]
    fn garbled_input_fails() {
        for text in ["(A &", "A && B", "", "   ", "A |", "A)", "(A", "& A", "A ! ", "A $ B", "2A", "A ^^ B", "()", "'A"]
        {
            assert!(parse(text).is_err(), "`{text}` parsed");
        }
    }

    #[test]
    fn unknown_variable_fails() {
        let expr = parse("A & B").unwrap();
        let error = expr.eval(&lookup(&[("A", true)])).unwrap_err();
        assert!(error.contains('B'), "{error}");
    }

    #[test]
    fn variables_sorted_unique() {
        assert_eq!(parse("C & A | A ^ B' | 1").unwrap().variables(), vec!["A", "B", "C"]);
        assert!(parse("1 | 0").unwrap().variables().is_empty());
    }
}
