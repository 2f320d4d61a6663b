pub mod rc;
pub mod tree;
