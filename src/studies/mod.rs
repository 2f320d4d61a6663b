pub mod gating;
pub mod mapping;
pub mod path;
pub mod peer;
pub mod reduction;
pub mod stage;
