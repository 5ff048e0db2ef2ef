// ============================================================================
// lib.rs                   pitchbank layout primitives for IHP SG13G2
// ============================================================================

pub mod cell;
pub mod draw;
pub mod error;
pub mod geom;
pub mod kit;
pub mod prim;
pub mod views;

pub use error::{Error, Result};
