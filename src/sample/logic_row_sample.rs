use crate::component::{Component, View};
use crate::error::ParamError;
use crate::periph::{Frame, LogicRow, Stage};

/// A logic row on cc_bit8t's frame, with a pin for each net it leaves open.
#[derive(Clone, Debug)]
pub struct LogicRowSample {
    name: String,
    stages: Vec<Stage>,
    ports: Vec<String>,
}

impl LogicRowSample {
    pub fn new(name: &str, stages: Vec<Stage>, ports: &[&str]) -> LogicRowSample {
        LogicRowSample { name: name.to_string(), stages, ports: ports.iter().map(|p| p.to_string()).collect() }
    }
}

impl Component for LogicRowSample {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/sample/logic_row_sample.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let row = LogicRow::new(Frame::bit8t()?, self.stages.clone())?;
        let ports: Vec<&str> = self.ports.iter().map(|p| p.as_str()).collect();
        row.view(&self.name, &ports)
    }
}
