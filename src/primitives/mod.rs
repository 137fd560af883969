//! Layout primitives

pub mod cap_array;
pub mod finger_row;
pub mod guard_ring;
pub mod mim_cap;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod resistor;
pub mod transmission_gate;

use crate::error::{Error, Result};
use crate::geometry::{Nm, GRID};

/// Converts a user dimension in um to nm, refusing NaN, zero, negative and off-grid values
pub fn to_nm(cell: &str, parameter: &'static str, um: f64) -> Result<Nm> {
    if !um.is_finite() {
        return Err(Error::parameter(cell, parameter, format!("{um} is not a number")));
    }
    if um <= 0.0 {
        return Err(Error::parameter(cell, parameter, format!("{um} um must be positive")));
    }
    if um > 1000.0 {
        return Err(Error::parameter(cell, parameter, format!("{um} um is over 1000 um")));
    }
    let nm = (um * 1000.0).round();
    if (um * 1000.0 - nm).abs() > 1e-6 || (nm as Nm) % GRID != 0 {
        return Err(Error::parameter(
            cell,
            parameter,
            format!("{um} um is off the {GRID} nm grid"),
        ));
    }
    Ok(nm as Nm)
}

/// Formats nm as a name fragment in um, such as 0p45 or 4
pub fn name_um(nm: Nm) -> String {
    let whole = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        return format!("{whole}");
    }
    let digits = format!("{frac:03}");
    format!("{whole}p{}", digits.trim_end_matches('0'))
}

/// Formats nm as a SPICE length in um
pub fn spice_um(nm: Nm) -> String {
    let text = name_um(nm).replace('p', ".");
    format!("{text}u")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn dimensions_convert_and_refuse_bad_values() {
        assert_eq!(to_nm("c", "w", 0.45).unwrap(), 450);
        assert_eq!(to_nm("c", "w", 4.0).unwrap(), 4000);
        for bad in [0.0, -0.3, f64::NAN, f64::INFINITY, 0.4512, 0.002, 5000.0] {
            assert!(to_nm("c", "w", bad).is_err(), "{bad} should fail");
        }
    }

    #[test]
    fn names_and_spice_lengths() {
        assert_eq!(name_um(450), "0p45");
        assert_eq!(name_um(300), "0p3");
        assert_eq!(name_um(4000), "4");
        assert_eq!(name_um(1005), "1p005");
        assert_eq!(spice_um(450), "0.45u");
        assert_eq!(spice_um(5000), "5u");
    }
}
