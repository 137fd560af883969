//! Capacitor sizing

use crate::error::{Error, Result};
use crate::geometry::{Nm, GRID};
use crate::report::{heading, paragraph, Table};
use crate::tech::Tech;

/// Steps in one ramp
pub const STEPS: u32 = 1024;

/// Ramp swing in V over all steps
pub const SWING: f64 = 1.0;

/// Step clock in Hz
pub const CLOCK: f64 = 10e6;

/// Read instants in us, those of Table 1 of the ramp paper
pub const READ_TIMES: [f64; 4] = [25.0, 50.0, 75.0, 100.0];

/// Largest 3 sigma random swing error, from the swing row of 0.98 V to 1.02 V
pub const SWING_LIMIT: f64 = 0.02;

/// Amplifier offset sigma in mV when none is given: the 95 % upper bound of the sigma that the
/// amplifier's 200-sample run measured on its extracted netlist, 0.5187 mV times 1.0904 from
/// chi-square with 199 degrees of freedom. doc/sizing.rst is written at this figure.
pub const DEFAULT_OFFSET_MV: f64 = 0.57;

/// Where the default offset sigma comes from, printed with every study that uses it
pub const DEFAULT_OFFSET_SOURCE: &str = "the 95 % upper bound of the amplifier's offset sigma over 200 Monte Carlo samples on its extracted netlist, 0.519 mV in the run of signoff 1.6c on commit f06c92b (doc/amplifier.rst)";

const BOLTZMANN: f64 = 1.380649e-23;
const TEMPERATURE: f64 = 300.15;
const CELL: &str = "sizing";

/// The kit's cap_cmim unit model
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CmimModel {
    /// Area capacitance in fF/um2
    pub area: f64,
    /// Edge capacitance in fF/um of perimeter
    pub edge: f64,
    /// Relative sigma times the square root of the area, in um
    pub matching: f64,
    /// Smallest MIM width
    pub min_width: Nm,
}

impl CmimModel {
    pub fn sg13g2() -> Self {
        CmimModel {
            // cap_carea of cap_typ in cornerCAP.lib
            area: 1.5,
            // CJSW = 40e-18 of cmim_core
            edge: 0.04,
            // agauss(1, 0.01) over sqrt(l w) in cap_cmim of capacitors_mod_mismatch.lib
            matching: 0.01,
            min_width: Tech::load("ihp-sg13g2").expect("the kit's rules are built in").rules.mim_width,
        }
    }

    /// Capacitance of a square unit in fF
    pub fn unit_ff(&self, side: Nm) -> f64 {
        let w = um(side);
        self.area * w * w + self.edge * 4.0 * w
    }

    /// Relative sigma of one square unit
    pub fn unit_sigma(&self, side: Nm) -> f64 {
        self.matching / um(side)
    }

    /// Side of the square unit whose capacitance is nearest to `target` fF, on the grid
    pub fn side_for(&self, parameter: &'static str, target: f64) -> Result<Nm> {
        if !target.is_finite() || target <= 0.0 {
            return Err(Error::parameter(
                CELL,
                parameter,
                format!("unit capacitance of {target} fF must be a positive number"),
            ));
        }

        // Solve area w^2 + 4 edge w = target for w
        let perimeter = 4.0 * self.edge;
        let w = (-perimeter + (perimeter * perimeter + 4.0 * self.area * target).sqrt())
            / (2.0 * self.area);
        let side = (w * 1000.0 / GRID as f64).round() as Nm * GRID;

        self.check_side(parameter, side)?;
        Ok(side)
    }

    fn check_side(&self, parameter: &'static str, side: Nm) -> Result<()> {
        if side < self.min_width {
            return Err(Error::parameter(
                CELL,
                parameter,
                format!(
                    "a {} um unit is under the {} um MIM width",
                    um(side),
                    um(self.min_width)
                ),
            ));
        }
        if side % GRID != 0 {
            return Err(Error::parameter(
                CELL,
                parameter,
                format!("{} um is off the {GRID} nm grid", um(side)),
            ));
        }
        Ok(())
    }
}

/// Square-unit capacitor pair of an integrating ramp
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub name: &'static str,
    /// VH - VL in V
    pub reference: f64,
    pub cs_units: u32,
    pub cs_unit: Nm,
    pub ci_units: u32,
    pub ci_unit: Nm,
}

/// The ramp's own capacitors (variant B), which the array generator takes its units from
pub fn ramp() -> Design {
    Design {
        name: "B",
        reference: 0.25,
        cs_units: 2,
        cs_unit: 3000,
        ci_units: 512,
        ci_unit: 3000,
    }
}

/// Variants A, M and B of the trade study, in falling VH - VL
pub fn variants(model: &CmimModel) -> Result<Vec<Design>> {
    Ok(vec![
        Design::variant(model, "A", 1.0)?,
        Design::variant(model, "M", 0.5)?,
        ramp(),
    ])
}

impl Design {
    /// Keeps the ramp's Ci and step and solves the Cs unit for `reference`
    pub fn variant(model: &CmimModel, name: &'static str, reference: f64) -> Result<Design> {
        let base = ramp();
        check_reference(reference)?;

        let cs = base.ci(model) * SWING / STEPS as f64 / reference;
        let cs_unit = model.side_for("cs_unit", cs / base.cs_units as f64)?;
        Ok(Design {
            name,
            reference,
            cs_unit,
            ..base
        })
    }

    pub fn check(&self, model: &CmimModel) -> Result<()> {
        check_reference(self.reference)?;
        if self.cs_units == 0 {
            return Err(Error::parameter(
                CELL,
                "cs_units",
                "Cs needs at least one unit",
            ));
        }
        if self.ci_units == 0 {
            return Err(Error::parameter(
                CELL,
                "ci_units",
                "Ci needs at least one unit",
            ));
        }
        model.check_side("cs_unit", self.cs_unit)?;
        model.check_side("ci_unit", self.ci_unit)
    }

    /// Cs in fF
    pub fn cs(&self, model: &CmimModel) -> f64 {
        self.cs_units as f64 * model.unit_ff(self.cs_unit)
    }

    /// Ci in fF
    pub fn ci(&self, model: &CmimModel) -> f64 {
        self.ci_units as f64 * model.unit_ff(self.ci_unit)
    }

    /// Vout(n) - VL in V, equation (5)
    pub fn rise(&self, model: &CmimModel, n: u32) -> f64 {
        n as f64 * self.cs(model) / self.ci(model) * self.reference
    }

    /// Relative sigma of Cs/Ci, equation (19) with a unit size of each
    pub fn ratio_sigma(&self, model: &CmimModel) -> f64 {
        let cs = model.unit_sigma(self.cs_unit) / (self.cs_units as f64).sqrt();
        let ci = model.unit_sigma(self.ci_unit) / (self.ci_units as f64).sqrt();
        cs.hypot(ci)
    }

    /// Relative swing error from an amplifier offset of `offset_mv`
    pub fn offset_sigma(&self, offset_mv: f64) -> f64 {
        offset_mv * 1e-3 / self.reference
    }

    /// Largest offset sigma in mV that keeps 3 sigma of swing error within the limit
    pub fn offset_limit_mv(&self, model: &CmimModel) -> Option<f64> {
        let room = (SWING_LIMIT / 3.0).powi(2) - self.ratio_sigma(model).powi(2);
        (room > 0.0).then(|| self.reference * room.sqrt() * 1e3)
    }
}

fn check_reference(reference: f64) -> Result<()> {
    if !reference.is_finite() || reference <= 0.0 {
        return Err(Error::parameter(
            CELL,
            "vh_minus_vl",
            format!("VH - VL of {reference} V must be a positive number"),
        ));
    }
    Ok(())
}

fn check_offset(offset_mv: f64) -> Result<()> {
    if !offset_mv.is_finite() || offset_mv < 0.0 {
        return Err(Error::parameter(
            CELL,
            "offset_mv",
            format!("offset sigma of {offset_mv} mV must be a number of zero or more"),
        ));
    }
    Ok(())
}

fn um(nm: Nm) -> f64 {
    nm as f64 / 1000.0
}

/// Step of the nominal ramp in V
pub fn lsb() -> f64 {
    SWING / STEPS as f64
}

/// True when 3 sigma of the random swing error is within the swing limit
pub fn within_budget(random_sigma: f64) -> bool {
    3.0 * random_sigma <= SWING_LIMIT
}

/// Sampled noise sqrt(kT/Cs) in V at the sampling capacitor
pub fn ktc_sample(cs_ff: f64) -> f64 {
    (BOLTZMANN * TEMPERATURE / (cs_ff * 1e-15)).sqrt()
}

/// Sampled noise in V at the output after `steps`, from two samplings a step
pub fn ktc_output(cs_ff: f64, ci_ff: f64, steps: u32) -> f64 {
    (2.0 * steps as f64 * BOLTZMANN * TEMPERATURE * cs_ff * 1e-15).sqrt() / (ci_ff * 1e-15)
}

/// Offset sigma in mV at which two designs have the same random swing error.
/// Below it the design with the smaller capacitor term wins. None when no
/// positive offset balances them.
pub fn crossover_mv(model: &CmimModel, first: &Design, second: &Design) -> Result<Option<f64>> {
    first.check(model)?;
    second.check(model)?;

    // Solve s1^2 + (x/r1)^2 = s2^2 + (x/r2)^2 for x
    let gain = second.reference.powi(-2) - first.reference.powi(-2);
    let gap = first.ratio_sigma(model).powi(2) - second.ratio_sigma(model).powi(2);
    let square = gap / gain;
    Ok((gain != 0.0 && square.is_finite() && square > 0.0).then(|| square.sqrt() * 1e3))
}

/// Figures of one design at one offset sigma
#[derive(Clone, Debug)]
pub struct Figures {
    pub design: Design,
    /// Cs in fF
    pub cs: f64,
    /// Ci in fF
    pub ci: f64,
    /// Step in V
    pub step: f64,
    /// Step against the nominal LSB, relative
    pub step_error: f64,
    /// Relative sigma of the swing from Cs/Ci
    pub capacitor_sigma: f64,
    /// Relative sigma of the swing from the amplifier offset
    pub offset_sigma: f64,
    /// Both terms in quadrature
    pub random_sigma: f64,
    /// Sigma of Vout - VL in V at each of READ_TIMES
    pub vout_sigma: [f64; 4],
    /// sqrt(kT/Cs) in V
    pub ktc_sample: f64,
    /// kT/Cs over (LSB/2)^2
    pub ktc_ratio: f64,
    /// kT/C noise at the output after STEPS, in V
    pub ktc_output: f64,
}

impl Figures {
    pub fn evaluate(model: &CmimModel, design: &Design, offset_mv: f64) -> Result<Figures> {
        design.check(model)?;
        check_offset(offset_mv)?;

        let cs = design.cs(model);
        let ci = design.ci(model);
        let step = design.rise(model, 1);
        let capacitor_sigma = design.ratio_sigma(model);
        let offset_sigma = design.offset_sigma(offset_mv);

        // Count the steps to each read instant
        let vout_sigma = READ_TIMES.map(|time| {
            let n = (time * 1e-6 * CLOCK).round() as u32;
            design.rise(model, n) * capacitor_sigma
        });

        let ktc_sample = ktc_sample(cs);
        Ok(Figures {
            design: design.clone(),
            cs,
            ci,
            step,
            step_error: step / lsb() - 1.0,
            capacitor_sigma,
            offset_sigma,
            random_sigma: capacitor_sigma.hypot(offset_sigma),
            vout_sigma,
            ktc_sample,
            ktc_ratio: (ktc_sample / (lsb() / 2.0)).powi(2),
            ktc_output: ktc_output(cs, ci, STEPS),
        })
    }

    pub fn within_budget(&self) -> bool {
        within_budget(self.random_sigma)
    }
}

/// The design with the least random swing error; the first of equals
pub fn least_random_sigma(figures: &[Figures]) -> Option<&Figures> {
    figures.iter().reduce(|best, next| {
        if next.random_sigma < best.random_sigma {
            next
        } else {
            best
        }
    })
}

/// Trade study of the variants at one offset sigma
#[derive(Clone, Debug)]
pub struct Study {
    pub model: CmimModel,
    pub offset_mv: f64,
    /// Where the offset sigma comes from, for the page
    pub offset_source: Option<String>,
    pub figures: Vec<Figures>,
    /// Offset sigma in mV below which B beats A
    pub crossover_mv: Option<f64>,
}

impl Study {
    pub fn run(model: &CmimModel, offset_mv: f64) -> Result<Study> {
        check_offset(offset_mv)?;
        let designs = variants(model)?;
        let figures = designs
            .iter()
            .map(|design| Figures::evaluate(model, design, offset_mv))
            .collect::<Result<Vec<_>>>()?;
        let crossover_mv = crossover_mv(model, &designs[0], &designs[designs.len() - 1])?;
        Ok(Study {
            model: *model,
            offset_mv,
            offset_source: None,
            figures,
            crossover_mv,
        })
    }

    fn design_table(&self) -> Table {
        let mut table = Table::new(&[
            "Variant",
            "VH - VL (V)",
            "Cs units",
            "Cs unit (um)",
            "Ci units",
            "Ci unit (um)",
            "Cs (fF)",
            "Ci (fF)",
            "Step (mV)",
            "Step error (%)",
        ]);
        for f in &self.figures {
            let d = &f.design;
            table.row(vec![
                d.name.to_string(),
                format!("{:.2}", d.reference),
                d.cs_units.to_string(),
                format!("{:.3}", um(d.cs_unit)),
                d.ci_units.to_string(),
                format!("{:.3}", um(d.ci_unit)),
                format!("{:.2}", f.cs),
                format!("{:.2}", f.ci),
                format!("{:.4}", f.step * 1e3),
                format!("{:+.3}", f.step_error * 100.0),
            ]);
        }
        table
    }

    fn swing_table(&self) -> Table {
        let mut table = Table::new(&[
            "Variant",
            "Capacitors (LSB)",
            "Capacitors (%)",
            "Offset (LSB)",
            "Offset (%)",
            "Combined (LSB)",
            "Combined (%)",
            "3 sigma (%)",
            "4 sigma (%)",
            "Within 2 %",
            "Offset limit (mV)",
        ]);
        let steps = STEPS as f64;
        for f in &self.figures {
            table.row(vec![
                f.design.name.to_string(),
                format!("{:.2}", f.capacitor_sigma * steps),
                format!("{:.3}", f.capacitor_sigma * 100.0),
                format!("{:.2}", f.offset_sigma * steps),
                format!("{:.3}", f.offset_sigma * 100.0),
                format!("{:.2}", f.random_sigma * steps),
                format!("{:.3}", f.random_sigma * 100.0),
                format!("{:.2}", 3.0 * f.random_sigma * 100.0),
                format!("{:.2}", 4.0 * f.random_sigma * 100.0),
                if f.within_budget() { "pass" } else { "fail" }.to_string(),
                match f.design.offset_limit_mv(&self.model) {
                    Some(limit) => format!("{limit:.2}"),
                    None => "none".to_string(),
                },
            ]);
        }
        table
    }

    fn vout_table(&self) -> Table {
        let times: Vec<String> = READ_TIMES.iter().map(|time| format!("{time} us (mV)")).collect();
        let mut head = vec!["Variant"];
        head.extend(times.iter().map(|time| time.as_str()));
        let mut table = Table::new(&head);
        for f in &self.figures {
            let mut row = vec![f.design.name.to_string()];
            row.extend(
                f.vout_sigma
                    .iter()
                    .map(|sigma| format!("{:.3}", sigma * 1e3)),
            );
            table.row(row);
        }
        table
    }

    fn noise_table(&self) -> Table {
        let mut table = Table::new(&[
            "Variant",
            "At Cs (uV)",
            "At Cs (LSB)",
            "kT/Cs over (LSB/2)^2",
            "At output (uV)",
            "At output (LSB)",
        ]);
        for f in &self.figures {
            table.row(vec![
                f.design.name.to_string(),
                format!("{:.1}", f.ktc_sample * 1e6),
                format!("{:.3}", f.ktc_sample / lsb()),
                format!("{:.3}", f.ktc_ratio),
                format!("{:.1}", f.ktc_output * 1e6),
                format!("{:.4}", f.ktc_output / lsb()),
            ]);
        }
        table
    }

    /// Which variant has the least random swing error at this offset
    fn best_sentence(&self) -> String {
        let best = least_random_sigma(&self.figures).expect("the study has variants");
        format!(
            "At {} mV the least random swing error is that of {} ({:.3} % sigma, {:.2} LSB).",
            self.offset_mv,
            best.design.name,
            best.random_sigma * 100.0,
            best.random_sigma * STEPS as f64,
        )
    }

    /// Whether the product, B, keeps 3 sigma of its random swing error within the budget
    fn budget_sentence(&self) -> String {
        let design = ramp();
        let product = Figures::evaluate(&self.model, &design, self.offset_mv).expect("the ramp's design is valid");
        let limit = SWING_LIMIT * 100.0;
        match (product.within_budget(), design.offset_limit_mv(&self.model)) {
            (true, Some(offset)) => {
                format!("At 3 sigma B stays within {limit} % at this offset, and would up to {offset:.2} mV sigma.")
            }
            (false, Some(offset)) => format!(
                "At 3 sigma B exceeds {limit} % at this offset. You must hold the amplifier's offset sigma \
                 under {offset:.2} mV for B to pass."
            ),
            (_, None) => format!("The capacitors of B alone exceed the {limit} % budget."),
        }
    }

    fn crossover_sentence(&self) -> String {
        match self.crossover_mv {
            Some(limit) => format!(
                "B has a smaller random swing error than A while the offset sigma is under {limit:.3} mV."
            ),
            None => "No positive offset sigma gives A and B the same random swing error.".to_string(),
        }
    }

    /// Plain-text tables for the terminal
    pub fn text(&self) -> String {
        let mut out = format!("Capacitor sizing at an amplifier offset sigma of {} mV\n", self.offset_mv);
        out += &match &self.offset_source {
            Some(source) => format!("The offset sigma is {source}.\n\n"),
            None => "The offset sigma was given with --offset-mv and no source was named.\n\n".to_string(),
        };
        let sections = [
            ("Capacitors", self.design_table()),
            ("Sigma of swing error", self.swing_table()),
            ("Sigma of Vout - VL from the capacitors", self.vout_table()),
            ("kT/C noise", self.noise_table()),
        ];
        for (title, table) in sections {
            out += &format!("{title}\n{}\n", table.text());
        }
        out += &format!("{}\n{}\n{}\n", self.best_sentence(), self.crossover_sentence(), self.budget_sentence());
        out
    }

    /// The sizing page in reStructuredText
    pub fn rst(&self) -> String {
        let model = &self.model;
        let design = ramp();
        let product =
            Figures::evaluate(model, &design, self.offset_mv).expect("the ramp's design is valid");
        let limit = SWING_LIMIT * 100.0;
        let mut page = String::new();

        // State the source
        page += &format!(
            ".. Generated by ``make sizing`` from src/sizing.rs with an amplifier offset\n   \
             sigma of {} mV. Change the source and run make sizing again, not this page.\n\n",
            self.offset_mv
        );
        page += &heading("Capacitor sizing", '=');

        // Describe the ramp's design
        page += &paragraph(&format!(
            "The ramp integrates the charge of Cs onto Ci once a clock period. Cs is made of \
             {} and Ci of {} cap_cmim units, each {} um square, and VH - VL is {} V. From \
             equation (5) of the ramp paper (*A simple and effective way for reducing \
             capacitor nonlinearity and capacitor mismatch in charge integral type ramp \
             generator*, Sensor and Transducers, 2013, Section 2) every step is \
             (Cs/Ci)(VH - VL), so the {} steps of a ramp span {:.3} V. This design is \
             variant B of the trade study below.",
            design.cs_units,
            design.ci_units,
            um(design.cs_unit),
            design.reference,
            STEPS,
            design.rise(model, STEPS),
        ));
        let side = um(design.cs_unit);
        let mut table = Table::new(&["Quantity", "Value"]);
        for (quantity, value) in [
            (
                "Unit",
                format!(
                    "{side} um by {side} um, {:.2} fF",
                    model.unit_ff(design.cs_unit)
                ),
            ),
            (
                "Cs",
                format!("{} units, {:.2} fF", design.cs_units, product.cs),
            ),
            (
                "Ci",
                format!("{} units, {:.2} fF", design.ci_units, product.ci),
            ),
            ("VH - VL", format!("{} V", design.reference)),
            ("Step", format!("{:.4} mV", product.step * 1e3)),
            (
                "Sigma of Cs/Ci",
                format!("{:.4} %", product.capacitor_sigma * 100.0),
            ),
        ] {
            table.row(vec![quantity.to_string(), value]);
        }
        page += &table.rst();
        page += "\n";
        page += &paragraph(
            "The capacitor array generator takes the unit size and the unit counts from \
             ``sizing::ramp()``. If you change them there, the array and this page follow.",
        );

        // Explain the unit model
        page += &heading("Unit model", '-');
        page += &paragraph(&format!(
            "A square unit of side w has the capacitance of the kit's cap_cmim model, {} \
             fF/um2 of area and {} fF/um of perimeter, so C = {} w^2 + {} (4 w) fF. The kit's \
             mismatch model scales the whole unit by 1 + {} g / sqrt(A), with g a unit \
             Gaussian and A the area in um2. A unit therefore has a relative sigma of {} %um \
             over its side. For Cs of m units and Ci of n units the relative sigma of Cs/Ci is \
             sqrt(s_Cs^2 + s_Ci^2), where s_X is the unit sigma of X over the square root of \
             its unit count. With equal units this is equation (19) of the ramp paper \
             (Section 4).",
            model.area,
            model.edge,
            model.area,
            model.edge,
            model.matching,
            model.matching * 100.0,
        ));

        // List the variants
        page += &heading("Variants", '-');
        page += &paragraph(&format!(
            "Variants A and M keep the Ci and the step of B and raise VH - VL to 1.0 V and \
             0.5 V, which needs a smaller Cs. Their Cs unit is solved from the area and the \
             edge term together and rounded to the {GRID} nm grid. The edge term does not \
             scale with the area, so a unit sized from the area alone would miss the step by \
             several percent. The step error column gives what the rounding leaves. No unit \
             may be narrower than the {} um MIM width.",
            um(model.min_width),
        ));
        page += &self.design_table().rst();
        page += "\n";

        // Add the offset term
        page += &heading("Swing error", '-');
        page += &paragraph(&format!(
            "Every step carries Cs (VH - VL + Vos), so the amplifier's offset moves the swing \
             by Vos / (VH - VL). The ramp paper leaves this term out. The table uses an offset \
             sigma of {} mV and adds the capacitor and offset terms in quadrature. Figures are \
             relative sigmas of the swing, in LSB of {STEPS} and in percent. The swing row \
             allows 0.98 V to 1.02 V, so 3 sigma must stay within {limit} %. The last column \
             gives the largest offset sigma that keeps a variant within it.",
            self.offset_mv,
        ));
        if let Some(source) = &self.offset_source {
            page += &paragraph(&format!("The offset sigma of {} mV is {source}.", self.offset_mv));
        }
        page += &self.swing_table().rst();
        page += "\n";

        // Compare with the paper's Table 1
        page += &heading("Sigma of the output", '-');
        page += &paragraph(&format!(
            "The sigma of Vout - VL from the capacitors alone is n times the step times the \
             sigma of Cs/Ci. You can compare it with Table 1 of the ramp paper, which reads \
             the output at the same instants of a {} MHz clock (n = 250 to 1000).",
            CLOCK / 1e6
        ));
        page += &self.vout_table().rst();
        page += "\n";

        // Check kT/C
        page += &heading("kT/C noise", '-');
        page += &paragraph(&format!(
            "Equation (20) of the ramp paper asks for kT/Cs <= (1/beta)(LSB/2)^2, where \
             1/beta is the share of kT/C in the total noise. The table gives sqrt(kT/Cs) at \
             the sampling capacitor and the ratio of kT/Cs to (LSB/2)^2 at {TEMPERATURE} K. Cs \
             is sampled twice a step (P1 and P2), so after {STEPS} steps the output carries \
             sqrt(2 N kT Cs) / Ci. The noise charge of a step grows with the square root of \
             Cs, so this figure rises with Cs."
        ));
        page += &self.noise_table().rst();
        page += "\n";

        // Sum up the trade
        page += &heading("What the trade shows", '-');
        let first = &self.figures[0];
        let last = &self.figures[self.figures.len() - 1];
        let trend: Vec<String> = self
            .figures
            .iter()
            .map(|f| format!("{:.2} mV for {}", f.vout_sigma[3] * 1e3, f.design.name))
            .collect();
        page += &paragraph(&format!(
            "The capacitor term falls with VH - VL, as the ramp paper finds. The sigma of \
             Vout - VL at {} us is {}.",
            READ_TIMES[3],
            join(&trend),
        ));
        page += &paragraph(&format!(
            "The offset term grows as VH - VL falls and decides the trade. {} {}",
            self.best_sentence(),
            self.crossover_sentence(),
        ));
        page += &paragraph(&self.budget_sentence());
        page += &paragraph(&format!(
            "Every sample of the swing_mc row must hold, so the block is held to a stricter rule \
             than 3 sigma: 4 sigma of the random error plus the measured systematic terms must \
             stay within {limit} %. At this offset B's random error is {:.2} % at 4 sigma, which \
             leaves {:.2} % for the systematic terms. The parasitic capacitance of node B to \
             anything but SUM adds to Cs in the offset term only, so it raises that term by \
             1 + C_B / Cs. Neither effect is in the tables above.",
            4.0 * product.random_sigma * 100.0,
            limit - 4.0 * product.random_sigma * 100.0,
        ));
        page += &paragraph(&format!(
            "The noise at Cs falls from {:.3} LSB for {} to {:.3} LSB for {}, while the noise \
             at the output rises from {:.4} LSB to {:.4} LSB.",
            first.ktc_sample / lsb(),
            first.design.name,
            last.ktc_sample / lsb(),
            last.design.name,
            first.ktc_output / lsb(),
            last.ktc_output / lsb(),
        ));

        page += ".. include:: sizing_layout.rst\n";
        page
    }
}

fn join(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [only] => only.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}



#[cfg(test)]
mod tests {
    use super::*;

    fn model() -> CmimModel {
        CmimModel::sg13g2()
    }

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        ((value - expected) / expected).abs() < tolerance
    }

    fn figures_of(name: &'static str, random_sigma: f64) -> Figures {
        let mut figures = Figures::evaluate(&model(), &ramp(), 0.0).unwrap();
        figures.design.name = name;
        figures.random_sigma = random_sigma;
        figures
    }

    fn parameter_of(error: Error) -> &'static str {
        match error {
            Error::Parameter { parameter, .. } => parameter,
            other => panic!("expected a parameter error, got {other}"),
        }
    }

    #[test]
    fn unit_capacitance_has_area_and_edge() {
        let m = model();

        // 1.5 x 3^2 + 0.04 x 4 x 3 = 13.5 + 0.48
        println!("3 um unit: {:.4} fF", m.unit_ff(3000));
        assert!(close(m.unit_ff(3000), 13.98, 1e-9));

        // 1.5 x 1.475^2 + 0.04 x 4 x 1.475 = 3.2634375 + 0.236
        println!("1.475 um unit: {:.4} fF", m.unit_ff(1475));
        assert!(close(m.unit_ff(1475), 3.4994375, 1e-9));

        // Area alone would give 3.2634 fF, 7 % low
        assert!(!close(m.unit_ff(1475), 1.5 * 1.475 * 1.475, 0.05));
    }

    #[test]
    fn variant_units_are_solved_from_the_full_model() {
        let m = model();

        // Cs = 7157.76 fF x 0.9765625 mV / VH - VL, over 2 units
        let sides: Vec<Nm> = variants(&m).unwrap().iter().map(|d| d.cs_unit).collect();
        println!("Cs units: {sides:?} nm");
        assert_eq!(sides, vec![1475, 2105, 3000]);
        assert_eq!(Design::variant(&m, "B", 0.25).unwrap(), ramp());

        // 2 x 3.4994375 / 7157.76 x 1.0 V against 0.9765625 mV
        let a = Figures::evaluate(&m, &variants(&m).unwrap()[0], 0.0).unwrap();
        println!("A step error: {:+.4} %", a.step_error * 100.0);
        assert!(close(a.step_error, 6.998875 / 6.99 - 1.0, 1e-6));
    }

    #[test]
    fn step_of_the_ramp() {
        let m = model();
        let design = ramp();

        // 27.96 fF / 7157.76 fF x 0.25 V = 0.25 / 256
        println!("B step: {:.6} mV", design.rise(&m, 1) * 1e3);
        assert!(close(design.rise(&m, 1), 0.9765625e-3, 1e-9));
        assert!(close(design.rise(&m, STEPS), 1.0, 1e-9));

        // Ci/Cs in place of Cs/Ci would be 256 x 0.25 V
        assert!(!close(design.rise(&m, 1), 256.0 * 0.25, 0.5));
    }

    #[test]
    fn ratio_sigma_of_equation_19() {
        let m = model();

        // sqrt((1 %um / 3 um / sqrt 2)^2 + (1 %um / 3 um / sqrt 512)^2)
        // = sqrt(0.23570^2 + 0.014731^2) % = 0.23616 %
        let b = ramp().ratio_sigma(&m);
        println!("B sigma of Cs/Ci: {:.4} %", b * 100.0);
        assert!(close(b, 0.0023616, 0.001));

        // Equal units: sigma0 sqrt(1/m + 1/n) / sqrt(Cu) with sigma0/sqrt(Cu) = 1/3 %
        assert!(close(
            b,
            0.01 / 3.0 * (1.0 / 2.0 + 1.0 / 512.0_f64).sqrt(),
            1e-9
        ));

        // A: 1 %um / 1.475 um / sqrt 2 = 0.47941 %, with Ci 0.4796 %
        let a = variants(&m).unwrap()[0].ratio_sigma(&m);
        println!("A sigma of Cs/Ci: {:.4} %", a * 100.0);
        assert!(close(a, 0.0047962, 0.001));

        // Swapping the unit sizes of Cs and Ci in A would give 0.2376 %
        assert!(!close(a, 0.0023760, 0.5));
    }

    #[test]
    fn output_sigma_at_100_us() {
        let m = model();

        // n = 100 us x 10 MHz = 1000; 1000 x 0.9765625 mV x 0.23616 % = 2.3062 mV
        let b = Figures::evaluate(&m, &ramp(), 0.0).unwrap();
        println!("B sigma of Vout at 100 us: {:.4} mV", b.vout_sigma[3] * 1e3);
        assert!(close(b.vout_sigma[3], 2.3062e-3, 0.001));
        assert!(close(b.vout_sigma[0], 2.3062e-3 / 4.0, 0.001));

        // A: 1000 x 0.9778 mV x 0.47962 % = 4.690 mV, so the sigma falls from A to B
        let a = Figures::evaluate(&m, &variants(&m).unwrap()[0], 0.0).unwrap();
        println!("A sigma of Vout at 100 us: {:.4} mV", a.vout_sigma[3] * 1e3);
        assert!(close(a.vout_sigma[3], 4.690e-3, 0.001));
        assert!(a.vout_sigma[3] > b.vout_sigma[3]);
    }

    #[test]
    fn offset_term_and_quadrature() {
        let m = model();

        // 1.8 mV / 0.25 V = 0.72 %, 7.37 LSB; with 0.23616 %: sqrt(0.72^2 + 0.23616^2) = 0.75774 %
        let b = Figures::evaluate(&m, &ramp(), 1.8).unwrap();
        println!(
            "B offset term: {:.4} %, combined {:.4} %",
            b.offset_sigma * 100.0,
            b.random_sigma * 100.0
        );
        assert!(close(b.offset_sigma, 0.0072, 1e-9));
        assert!(close(b.offset_sigma * 1024.0, 7.3728, 1e-6));
        assert!(close(b.random_sigma, 0.0075774, 0.001));

        // 1.8 mV / 1.0 V = 0.18 %, four times less than B
        let a = Figures::evaluate(&m, &variants(&m).unwrap()[0], 1.8).unwrap();
        assert!(close(a.offset_sigma, 0.0018, 1e-9));
    }

    #[test]
    fn crossover_between_a_and_b() {
        let m = model();
        let a = &variants(&m).unwrap()[0];

        // x^2 (1/0.25^2 - 1/1.0^2) = 0.47962^2 - 0.23616^2 (%)
        // x = sqrt((2.30035e-5 - 5.5772e-6) / 15) V = 1.0778 mV
        let x = crossover_mv(&m, a, &ramp()).unwrap().unwrap();
        println!("crossover: {x:.4} mV");
        assert!(close(x, 1.0778, 0.002));
        assert_eq!(crossover_mv(&m, &ramp(), a).unwrap(), Some(x));

        // At the crossover both totals agree, and B wins just below it
        let total = |design: &Design, offset: f64| {
            Figures::evaluate(&m, design, offset).unwrap().random_sigma
        };
        assert!(close(total(a, x), total(&ramp(), x), 1e-9));
        assert!(total(&ramp(), 0.99 * x) < total(a, 0.99 * x));
        assert!(total(&ramp(), 1.01 * x) > total(a, 1.01 * x));
    }

    #[test]
    fn crossover_absent_when_nothing_balances() {
        let m = model();

        // Same VH - VL: the offset term is the same in both
        let mut larger = ramp();
        larger.cs_units = 8;
        assert_eq!(crossover_mv(&m, &ramp(), &larger).unwrap(), None);

        // 0.25 V with 1.14 um Cs units loses to A at every offset
        let mut small = ramp();
        small.cs_unit = 1140;
        let a = &variants(&m).unwrap()[0];
        println!("B with 1.14 um Cs: {:.4} %", small.ratio_sigma(&m) * 100.0);
        assert_eq!(crossover_mv(&m, a, &small).unwrap(), None);
        assert_eq!(crossover_mv(&m, &small, a).unwrap(), None);
    }

    #[test]
    fn ktc_at_cs_and_at_the_output() {
        let m = model();
        let b = Figures::evaluate(&m, &ramp(), 0.0).unwrap();

        // kT = 1.380649e-23 x 300.15 = 4.14402e-21 J; / 27.96 fF = 1.48213e-7 V^2
        // sqrt = 384.98 uV = 0.39422 LSB; over (0.48828 mV)^2 = 0.62165
        println!(
            "B kT/C at Cs: {:.2} uV, ratio {:.4}",
            b.ktc_sample * 1e6,
            b.ktc_ratio
        );
        assert!(close(b.ktc_sample, 384.98e-6, 0.001));
        assert!(close(b.ktc_sample / lsb(), 0.39422, 0.001));
        assert!(close(b.ktc_ratio, 0.62165, 0.001));

        // sqrt(2 x 1024 x 4.14402e-21 x 27.96e-15) / 7157.76e-15 = 68.056 uV = 0.069689 LSB
        println!("B kT/C at the output: {:.3} uV", b.ktc_output * 1e6);
        assert!(close(b.ktc_output, 68.056e-6, 0.001));
        assert!(close(b.ktc_output / lsb(), 0.069689, 0.001));

        // Cs and Ci swapped would give sqrt(2 N kT Ci) / Cs, about 4 mV
        assert!(!close(b.ktc_output, ktc_output(b.ci, b.cs, STEPS), 0.5));

        // A at 6.9989 fF: more noise at Cs, less at the output
        let a = Figures::evaluate(&m, &variants(&m).unwrap()[0], 0.0).unwrap();
        println!(
            "A kT/C at Cs: {:.2} uV, at the output {:.3} uV",
            a.ktc_sample * 1e6,
            a.ktc_output * 1e6
        );
        assert!(close(a.ktc_sample, 769.48e-6, 0.001));
        assert!(close(a.ktc_output, 34.050e-6, 0.001));
    }

    #[test]
    fn swing_budget_edge() {
        let m = model();

        // 3 sigma = 2 % leaves sqrt((2/3)^2 - 0.23616^2) % = 0.62343 % for the offset,
        // which is 0.62343 % x 0.25 V = 1.5586 mV
        let limit = ramp().offset_limit_mv(&m).unwrap();
        println!("B offset limit: {limit:.4} mV");
        assert!(close(limit, 1.5586, 0.001));

        let inside = Figures::evaluate(&m, &ramp(), 1.558).unwrap();
        let past = Figures::evaluate(&m, &ramp(), 1.559).unwrap();
        println!(
            "3 sigma at 1.558 mV: {:.4} %, at 1.559 mV: {:.4} %",
            300.0 * inside.random_sigma,
            300.0 * past.random_sigma
        );
        assert!(inside.within_budget());
        assert!(!past.within_budget());

        assert!(within_budget(0.019999 / 3.0));
        assert!(!within_budget(0.020001 / 3.0));
    }

    #[test]
    fn least_random_sigma_in_either_order() {
        let low = figures_of("low", 0.004);
        let high = figures_of("high", 0.006);
        let forward = [low.clone(), high.clone()];
        let backward = [high, low];
        assert_eq!(least_random_sigma(&forward).unwrap().design.name, "low");
        assert_eq!(least_random_sigma(&backward).unwrap().design.name, "low");
        assert!(least_random_sigma(&[]).is_none());

        // M wins at 1.8 mV (0.493 % against 0.512 % for A), B at 0.5 mV
        let m = model();
        let study = Study::run(&m, 1.8).unwrap();
        assert_eq!(least_random_sigma(&study.figures).unwrap().design.name, "M");
        let study = Study::run(&m, 0.5).unwrap();
        assert_eq!(least_random_sigma(&study.figures).unwrap().design.name, "B");
    }

    #[test]
    fn bad_input_names_the_parameter() {
        let m = model();
        let cases: Vec<(Design, &str)> = vec![
            (
                Design {
                    cs_units: 0,
                    ..ramp()
                },
                "cs_units",
            ),
            (
                Design {
                    ci_units: 0,
                    ..ramp()
                },
                "ci_units",
            ),
            (
                Design {
                    reference: 0.0,
                    ..ramp()
                },
                "vh_minus_vl",
            ),
            (
                Design {
                    reference: -0.25,
                    ..ramp()
                },
                "vh_minus_vl",
            ),
            (
                Design {
                    reference: f64::NAN,
                    ..ramp()
                },
                "vh_minus_vl",
            ),
            (
                Design {
                    cs_unit: 1135,
                    ..ramp()
                },
                "cs_unit",
            ),
            (
                Design {
                    ci_unit: 1000,
                    ..ramp()
                },
                "ci_unit",
            ),
            (
                Design {
                    cs_unit: 3002,
                    ..ramp()
                },
                "cs_unit",
            ),
        ];
        for (design, parameter) in cases {
            let error = Figures::evaluate(&m, &design, 1.8).unwrap_err();
            println!("{error}");
            assert!(error.to_string().contains(parameter));
            assert_eq!(parameter_of(error), parameter);
        }
        assert!(Figures::evaluate(
            &m,
            &Design {
                cs_unit: 1140,
                ..ramp()
            },
            1.8
        )
        .is_ok());

        // Reject a bad offset
        for offset in [f64::NAN, -1.0, f64::INFINITY] {
            let error = Study::run(&m, offset).unwrap_err();
            println!("{error}");
            assert_eq!(parameter_of(error), "offset_mv");
        }

        // Solve a unit too small: 2.0 V needs 1.03 um Cs units, under the MIM width
        for (reference, parameter) in [
            (2.0, "cs_unit"),
            (f64::NAN, "vh_minus_vl"),
            (0.0, "vh_minus_vl"),
        ] {
            let error = Design::variant(&m, "X", reference).unwrap_err();
            println!("{error}");
            assert_eq!(parameter_of(error), parameter);
        }
    }

    #[test]
    fn page_states_its_source_and_includes_the_layout() {
        let study = Study::run(&model(), 1.8).unwrap();
        let page = study.rst();
        let head: Vec<&str> = page.lines().take(2).collect();
        println!("{}", head.join("\n"));
        assert!(head[0].contains("make sizing") && head[0].contains("src/sizing.rs"));
        assert!(head.join(" ").contains("1.8 mV"));
        assert!(page.trim_end().ends_with(".. include:: sizing_layout.rst"));

        let text = study.text();
        for name in ["A", "M", "B"] {
            assert!(text
                .lines()
                .any(|line| line.starts_with(&format!("{name} "))));
        }
        assert!(text.contains("1.078 mV"));
    }
}
