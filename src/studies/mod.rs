pub mod gating;
pub mod mapping;
pub mod path;
pub mod reduction;
pub mod stage;
