// ============================================================================
// lib.rs                   pitchbank layout primitives for IHP SG13G2
// ============================================================================

pub mod block;
pub mod cell;
pub mod draw;
pub mod error;
pub mod geom;
pub mod kit;
pub mod prim;
pub mod route;
pub mod row;
pub mod sizing;
pub mod views;

pub use error::{Error, Result};
