// ----------------------------------------------------------------------------
// lib.rs  bitwain library root
// ----------------------------------------------------------------------------

pub mod circuit;
pub mod decks;
pub mod design;
pub mod devices;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod ngspice;
pub mod size;
pub mod spec;
pub mod stage;
pub mod start;
