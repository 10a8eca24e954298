pub mod function;
pub mod states;
