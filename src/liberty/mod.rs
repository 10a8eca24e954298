pub mod cell;
pub mod command;
pub mod compare;
pub mod edit;
pub mod header;
pub mod ops;
pub mod parse;
pub mod scale;
pub mod table;
pub mod tree;
pub mod write;

pub use cell::{cell_info, CellInfo, PinInfo, TimingInfo};
pub use compare::{compare, Counts};
pub use edit::set_attribute;
pub use header::{header_statements, ramp_full_swing_factor, read_header, DriverWaveform, Header};
pub use ops::{merge, subset};
pub use parse::{parse_file, parse_str, parse_value, ParseError};
pub use scale::{scale, Quantity, Scaled};
pub use table::Table2;
pub use tree::{Group, Statement, Value};
pub use write::{try_write_string, write_file_atomic, write_library_atomic, write_string};

#[cfg(test)]
mod tests;
