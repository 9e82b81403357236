//! The one error a constructor returns: which parameter, what value, and the rule it breaks.

use std::fmt;

/// A parameter refused by a constructor. Nothing is drawn or written once one is returned.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParamError {
    /// The parameter's name as the constructor spells it, e.g. `gate[0].w_nm`.
    pub param: String,
    /// The value given, as text with its unit.
    pub value: String,
    /// The rule or reason, naming the kit's rule where there is one, e.g. `difftap.2: ...`.
    pub rule: String,
}

impl ParamError {
    pub fn new(param: impl Into<String>, value: impl Into<String>, rule: impl Into<String>) -> Self {
        ParamError { param: param.into(), value: value.into(), rule: rule.into() }
    }
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} = {} refused: {}", self.param, self.value, self.rule)
    }
}

impl std::error::Error for ParamError {}
