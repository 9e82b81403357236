use std::fmt;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParamError {
    /// as the constructor spells it, e.g. `gate[0].w_nm`
    pub param: String,
    /// with its unit, e.g. `0.415 um`
    pub value: String,
    /// the kit's rule where there is one, e.g. `difftap.2: ...`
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
