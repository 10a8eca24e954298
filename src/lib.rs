pub mod cell;
pub mod liberty;
pub mod measure;
pub mod reduce;
pub mod spice;
pub mod verify;
