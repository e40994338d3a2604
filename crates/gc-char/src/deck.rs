//! The decks of one cell: the node and source names, the deck with ideal input sources and the driven one (a copy of
//! the driving cell in front of every input, pass.rs), and the marker that tells the two loaded circuits apart.

use std::path::Path;

use crate::netlist::subckt_ports;
use crate::ngspice::Session;
use crate::pass::{node_din, node_drv, node_dsup, src_dsup, src_meter, Driver};
use crate::spec::{CellInfo, Corner, Res, Spec};
use crate::steps::StepPolicy;

/// The names the runs alter and read: input node, output node, input source.
pub(crate) fn node_in(p: &str) -> String {
    format!("in_{}", p.to_ascii_lowercase())
}
pub(crate) fn node_out(p: &str) -> String {
    format!("out_{}", p.to_ascii_lowercase())
}
pub(crate) fn src_in(p: &str) -> String {
    format!("v_{}", p.to_ascii_lowercase())
}

/// The deck: models for one process, the cell, VPWR, one PWL source per input, one load per output. With
/// `drive` (a cell with pass inputs: the driving cell and its netlist) each input's PWL source drives the input of
/// a copy of the driving cell, which drives the pin through a 0 V meter (pass.rs).
pub(crate) fn deck(spec: &Spec, cell: &CellInfo, netlist: &Path, corner: &Corner, models: &str, drive: Option<(&Driver, &Path)>, steps: &StepPolicy) -> Res<Vec<String>> {
    let ports = subckt_ports(netlist, &cell.name)?;
    let mut conn = Vec::new();
    for p in &ports {
        let n = if let Some(i) = cell.inputs.iter().find(|i| i.eq_ignore_ascii_case(p)) {
            node_in(i)
        } else if let Some(o) = cell.outputs.iter().find(|o| o.eq_ignore_ascii_case(p)) {
            node_out(o)
        } else if p.eq_ignore_ascii_case("VPWR") || p.eq_ignore_ascii_case("VPB") {
            "vpwr".to_string()
        } else if p.eq_ignore_ascii_case("VGND") || p.eq_ignore_ascii_case("VNB") {
            "vgnd".to_string()
        } else {
            return Err(format!("{}: port {p} of {} is not a pin of cells/{}/cell.toml", netlist.display(), cell.name, cell.short));
        };
        conn.push(n);
    }
    for pin in cell.inputs.iter().chain(cell.outputs.iter()) {
        if !ports.iter().any(|p| p.eq_ignore_ascii_case(pin)) {
            return Err(format!("{}: .subckt {} has no port {pin}", netlist.display(), cell.name));
        }
    }
    let gmin = spec.f64("characterisation.leakage_gmin")?;
    let mut d = vec![
        format!("* gc-char {} process {}{}", cell.name, corner.process, if drive.is_some() { " driven" } else { "" }),
        format!(".option gmin={gmin:e}"),
        steps.option_line(),
        models.to_string(),
        format!(".include \"{}\"", netlist.display()),
        format!(".temp {}", corner.temperature_c),
        format!("vpwr vpwr 0 dc {}", corner.vdd_v),
        // ground through a 0 V source: leakage is read from its current (charz.rs module doc)
        "vgnd vgnd 0 dc 0".to_string(),
    ];
    match drive {
        None => {
            for i in &cell.inputs {
                d.push(format!("{} {} 0 pwl(0 0 1e-9 0)", src_in(i), node_in(i)));
            }
        }
        Some((drv, dnet)) => {
            if dnet != netlist {
                d.push(format!(".include \"{}\"", dnet.display()));
            }
            d.extend(driver_lines(cell, drv, dnet, corner.vdd_v)?);
        }
    }
    d.push(format!("xdut {} {}", conn.join(" "), cell.name));
    for o in &cell.outputs {
        d.push(format!("cl_{} {} 0 1e-15", o.to_ascii_lowercase(), node_out(o)));
    }
    d.push(".end".into());
    Ok(d)
}

/// A constant PWL value up to `tend`: a side input's level, or a leakage state.
pub(crate) fn pwl_static(v: f64, tend: f64) -> String {
    format!("[ 0 {v:e} {tend:e} {v:e} ]")
}

/// The driver lines of the driven deck: per input a driver copy with its own supply source, its input source
/// (named as the ideal deck's input source, so the stimulus code is shared) and the 0 V meter into the pin.
pub(crate) fn driver_lines(cell: &CellInfo, drv: &Driver, netlist: &Path, vdd: f64) -> Res<Vec<String>> {
    let ports = subckt_ports(netlist, &drv.info.name)?;
    let mut d = Vec::new();
    for i in &cell.inputs {
        let mut conn = Vec::new();
        for p in &ports {
            let n = if p.eq_ignore_ascii_case(&drv.input) {
                node_din(i)
            } else if p.eq_ignore_ascii_case(&drv.pin) {
                node_drv(i)
            } else if p.eq_ignore_ascii_case("VPWR") || p.eq_ignore_ascii_case("VPB") {
                node_dsup(i)
            } else if p.eq_ignore_ascii_case("VGND") || p.eq_ignore_ascii_case("VNB") {
                "0".to_string()
            } else {
                return Err(format!(
                    "{}: port {p} of the driving cell {} is neither its input, its driving pin nor a power pin",
                    netlist.display(),
                    drv.info.name
                ));
            };
            conn.push(n);
        }
        for need in [&drv.input, &drv.pin] {
            if !ports.iter().any(|p| p.eq_ignore_ascii_case(need)) {
                return Err(format!("{}: .subckt {} has no port {need}", netlist.display(), drv.info.name));
            }
        }
        d.push(format!("{} {} 0 dc {vdd}", src_dsup(i), node_dsup(i)));
        d.push(format!("xdrv_{} {} {}", i.to_ascii_lowercase(), conn.join(" "), drv.info.name));
        d.push(format!("{} {} {} dc 0", src_meter(i), node_drv(i), node_in(i)));
        d.push(format!("{} {} 0 pwl(0 0 1e-9 0)", src_in(i), node_din(i)));
    }
    Ok(d)
}

/// With pass inputs the session holds two circuits per process: the driven one (loaded first) and the one
/// with ideal input sources (loaded last, so ngspice's circuit 1; the driven one is circuit 2). Each carries a
/// marker source named by its kind and load, so that a wrong pick (an older load's circuit) stops.
pub(crate) struct Circuits {
    pub(crate) driven: bool,
    pub(crate) load: usize,
}

impl Circuits {
    fn name(driven: bool, load: usize) -> String {
        format!("vmark_{}{load}", if driven { "d" } else { "i" })
    }

    /// The marker line of one deck (a 0 V source on a node of its own).
    pub(crate) fn marker(driven: bool, load: usize) -> String {
        let n = Circuits::name(driven, load);
        format!("{n} {n} 0 dc 0")
    }

    pub(crate) fn select(&self, ng: &mut Session, driven: bool) -> Res<()> {
        if !self.driven {
            return Ok(());
        }
        ng.cmd(if driven { "setcirc 2" } else { "setcirc 1" })?;
        ng.cmd(&format!("alter {} dc = 0", Circuits::name(driven, self.load)))
            .map_err(|_| format!("ngspice did not select the {} circuit of load {}", if driven { "driven" } else { "ideal-source" }, self.load))
    }
}
