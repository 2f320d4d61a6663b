pub mod error;

pub mod units;
pub mod tech;
pub mod layout;
pub mod net;
pub mod table;
pub mod cells;
pub mod spice;
pub mod kit;
pub mod model;
pub mod liberty;
pub mod ceff;
pub mod spef;
pub mod sdf;
pub mod sample;
pub mod characterize;
pub mod extract;
pub mod pending;
pub mod checks;
pub mod studies;
pub mod wires;

pub use error::{Error, Result};
pub mod constraint_checks;
pub mod review_cases;
