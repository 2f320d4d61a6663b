pub mod mapping;
pub mod path;
