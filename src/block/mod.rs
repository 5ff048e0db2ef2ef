// ============================================================================
// block/mod.rs             blocks built from rows of gate parts
// ============================================================================

pub mod charge;
pub mod sensor;

pub use charge::ChargeSensor;
pub use sensor::Sensor;
