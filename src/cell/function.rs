use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

/// a Liberty function
#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Pin(String),
    Constant(bool),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut found = Vec::new();
    let characters: Vec<char> = text.chars().collect();
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        at += 1;
        let token = match character {
            ' ' | '\t' => continue,
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = at - 1;
                while at < characters.len() && (characters[at].is_ascii_alphanumeric() || characters[at] == '_') {
                    at += 1;
                }
                Token::Name(characters[start..at].iter().collect())
            }
            other => bail!("cannot read '{other}' in function {text}"),
        };
        found.push(token);
    }
    Ok(found)
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression> {
        let tokens = tokens(text)?;
        let mut at = 0;
        let expression = or(&tokens, &mut at).with_context(|| format!("function {text}"))?;
        if at != tokens.len() {
            bail!("function {text}: cannot read past token {}", at + 1);
        }
        Ok(expression)
    }

    pub fn pins(&self) -> Vec<String> {
        let mut found = Vec::new();
        self.collect(&mut found);
        found.sort();
        found.dedup();
        found
    }

    fn collect(&self, found: &mut Vec<String>) {
        match self {
            Expression::Pin(name) => found.push(name.clone()),
            Expression::Constant(_) => {}
            Expression::Not(inner) => inner.collect(found),
            Expression::And(a, b) | Expression::Or(a, b) | Expression::Xor(a, b) => {
                a.collect(found);
                b.collect(found);
            }
        }
    }

    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expression::Pin(name) => *levels.get(name).with_context(|| format!("no level for pin {name}"))?,
            Expression::Constant(value) => *value,
            Expression::Not(inner) => !inner.eval(levels)?,
            Expression::And(a, b) => a.eval(levels)? && b.eval(levels)?,
            Expression::Or(a, b) => a.eval(levels)? || b.eval(levels)?,
            Expression::Xor(a, b) => a.eval(levels)? ^ b.eval(levels)?,
        })
    }
}

fn or(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut left = xor(tokens, at)?;
    while tokens.get(*at) == Some(&Token::Or) {
        *at += 1;
        left = Expression::Or(Box::new(left), Box::new(xor(tokens, at)?));
    }
    Ok(left)
}

fn xor(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut left = and(tokens, at)?;
    while tokens.get(*at) == Some(&Token::Xor) {
        *at += 1;
        left = Expression::Xor(Box::new(left), Box::new(and(tokens, at)?));
    }
    Ok(left)
}

fn and(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut left = unary(tokens, at)?;
    loop {
        match tokens.get(*at) {
            Some(Token::And) => {
                *at += 1;
                left = Expression::And(Box::new(left), Box::new(unary(tokens, at)?));
            }
            // a space between two terms is an AND
            Some(Token::Name(_)) | Some(Token::Not) | Some(Token::Open) => {
                left = Expression::And(Box::new(left), Box::new(unary(tokens, at)?));
            }
            _ => return Ok(left),
        }
    }
}

fn unary(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut expression = match tokens.get(*at) {
        Some(Token::Not) => {
            *at += 1;
            Expression::Not(Box::new(unary(tokens, at)?))
        }
        Some(Token::Open) => {
            *at += 1;
            let inner = or(tokens, at)?;
            if tokens.get(*at) != Some(&Token::Close) {
                bail!("missing )");
            }
            *at += 1;
            inner
        }
        Some(Token::Name(name)) => {
            *at += 1;
            match name.as_str() {
                "0" => Expression::Constant(false),
                "1" => Expression::Constant(true),
                _ if name.chars().next().is_some_and(|c| c.is_ascii_digit()) => bail!("{name} is no pin"),
                _ => Expression::Pin(name.clone()),
            }
        }
        other => bail!("unexpected {:?}", other),
    };
    while tokens.get(*at) == Some(&Token::Postfix) {
        *at += 1;
        expression = Expression::Not(Box::new(expression));
    }
    Ok(expression)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    #[test]
    fn functions_by_truth_table() {
        let kit = Expression::parse("(!A1&!B1) | (!A2&!B1)").unwrap();
        let ours = Expression::parse("!((A1&A2) | B1)").unwrap();
        for code in 0..8 {
            let levels = state(&[("A1", code & 4 != 0), ("A2", code & 2 != 0), ("B1", code & 1 != 0)]);
            assert_eq!(kit.eval(&levels).unwrap(), ours.eval(&levels).unwrap());
        }
        let spaced = Expression::parse("A1 A2' + B1").unwrap();
        assert!(spaced.eval(&state(&[("A1", true), ("A2", false), ("B1", false)])).unwrap());
        assert!(!spaced.eval(&state(&[("A1", true), ("A2", true), ("B1", false)])).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["(A & B", "A & & B", "A # B", "", "A )", "2A"] {
            assert!(Expression::parse(text).is_err(), "{text}");
        }
    }
}
