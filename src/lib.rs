//! GROPA layout primitives

pub mod cell;
pub mod datasheet;
pub mod error;
pub mod extraction;
pub mod gallery;
pub mod geometry;
pub mod logic;
pub mod primitives;
pub mod ramp;
pub mod report;
pub mod route;
pub mod sizing;
pub mod tech;
pub mod writers;

pub use error::{Error, Result};
