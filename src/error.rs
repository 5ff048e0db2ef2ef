// ============================================================================
// error.rs                 errors of the generator
// ============================================================================

use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")]
    NoPdkRoot,

    #[error("kit {kit} is not installed under {root}")]
    NoKit { kit: String, root: PathBuf },

    #[error("kit {kit} is not supported; pitchbank draws for ihp-sg13g2 only")]
    UnknownKit { kit: String },

    #[error("kit file {path} is missing")]
    MissingKitFile { path: PathBuf },

    #[error("kit file {path} can't be read: {reason}")]
    GarbledKitFile { path: PathBuf, reason: String },

    #[error("kit has no layer {name}")]
    NoLayer { name: String },

    #[error("kit has no rule {rule}")]
    NoRule { rule: String },

    #[error("rule {rule}: {what} is {value} um, {relation} {limit} um")]
    Rule {
        rule: String,
        what: String,
        value: String,
        relation: &'static str,
        limit: String,
    },

    #[error("rule {rule}: {what} is {value} um2, {relation} {limit} um2")]
    AreaRule { rule: String, what: String, value: String, relation: &'static str, limit: String },

    #[error("rule {rule}: {what} is {value}, {relation} {limit}")]
    CountRule { rule: String, what: String, value: String, relation: &'static str, limit: String },

    #[error("{what} is {value} um, which is off the {grid} nm grid")]
    OffGrid { what: String, value: String, grid: i64 },

    #[error("{what}: {reason}")]
    BadValue { what: String, reason: String },

    #[error("{path}: {source}")]
    Io {
        path: PathBuf,
        #[source]
        source: std::io::Error,
    },

    #[error("{path}: {reason}")]
    View { path: PathBuf, reason: String },

    #[error("sizing file {path} {reason}; `make sizing` writes it")]
    Sizing { path: PathBuf, reason: String },
}

pub type Result<T> = std::result::Result<T, Error>;
