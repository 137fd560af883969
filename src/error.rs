//! Generator errors

use std::fmt;

#[derive(Debug)]
pub enum Error {
    /// A parameter is out of range or off the grid
    Parameter {
        cell: String,
        parameter: &'static str,
        message: String,
    },
    /// A device name that the kit does not have
    UnknownDevice { cell: String, name: String },
    /// A process kit that the library does not support
    UnknownKit { name: String },
    /// A geometry that cannot be drawn clean with the given parameters
    Layout { cell: String, message: String },
    /// A view that could not be written
    Io { path: String, message: String },
    /// An extracted netlist or signoff report that cannot be read or is not the one meant
    Extraction { source: String, message: String },
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn parameter(cell: &str, parameter: &'static str, message: impl Into<String>) -> Self {
        Error::Parameter {
            cell: cell.to_string(),
            parameter,
            message: message.into(),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Parameter {
                cell,
                parameter,
                message,
            } => write!(f, "{cell}: parameter {parameter}: {message}"),
            Error::UnknownDevice { cell, name } => write!(
                f,
                "{cell}: unknown device '{name}' (expected sg13_hv_nmos or sg13_hv_pmos)"
            ),
            Error::UnknownKit { name } => {
                write!(f, "unknown process kit '{name}' (supported: ihp-sg13g2)")
            }
            Error::Layout { cell, message } => write!(f, "{cell}: layout: {message}"),
            Error::Io { path, message } => write!(f, "{path}: {message}"),
            Error::Extraction { source, message } => write!(f, "{source}: {message}"),
        }
    }
}

impl std::error::Error for Error {}
