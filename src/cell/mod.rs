pub mod arcs;
pub mod function;
