pub mod compare;
pub mod hand;
pub mod kpex;
pub mod report;
