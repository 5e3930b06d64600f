//! The symbolic cell held to the template, the kit's grid and the cell's hand CDL before anything
//! is drawn, so that a bad input stops with its file, line and item instead of drawing a wrong
//! cell. Past these, the drawing itself is held to the template's outline (lib.rs).

use crate::cdl::Cdl;
use crate::sym::{At, InputError, Lines, Sym, Template};
use rules::geom::um;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// The kit's values the symbolic cell is held to.
pub struct KitValues {
    /// the kit's drawing grid, nm
    pub grid: i64,
    /// the narrowest rppd, nm
    pub rppd_w: i64,
}

/// A length in nm, refused unless finite and on the kit's grid.
pub fn on_grid(v: f64, grid: i64) -> Result<i64, String> {
    if !v.is_finite() {
        return Err(format!("{v} is not a length"));
    }
    let nm = v * 1000.0;
    // far past any cell; keeps the cast below exact
    if nm.abs() > 1e12 {
        return Err(format!("{v} um is far past any cell"));
    }
    let r = nm.round();
    if (nm - r).abs() > 1e-6 || (r as i64) % grid != 0 {
        return Err(format!("{v} um is not on the kit's {:.3} um grid", grid as f64 / 1000.0));
    }
    Ok(r as i64)
}

struct V<'a> {
    file: &'a Path,
    lines: &'a Lines,
}

impl V<'_> {
    fn err(&self, path: &[At], item: impl Into<String>, message: impl Into<String>) -> InputError {
        InputError { file: self.file.into(), line: self.lines.at(path), item: item.into(), message: message.into() }
    }
}

/// The cell's frame from the template, in nm.
pub struct Frame {
    pub width: i64,
    pub height: i64,
    pub px: i64,
    pub py: i64,
    pub cols: i64,
    pub rows: i64,
    pub nwell_bottom: i64,
    /// the nets of the rails on the bottom and top edges (VSS, VDD)
    pub bottom_net: String,
    pub top_net: String,
}

impl Frame {
    /// A MOS device's body net and where it sits: the substrate (the bottom rail's net) for
    /// sg13_lv_nmos, the NWell (the top rail's net) for sg13_lv_pmos; None for another device.
    pub fn body(&self, device: &str) -> Option<(&str, &'static str)> {
        match device {
            crate::sym::NMOS => Some((&self.bottom_net, "the substrate")),
            crate::sym::PMOS => Some((&self.top_net, "the NWell")),
            _ => None,
        }
    }
}

/// The symbolic cell against the template and the kit's grid. Returns the cell's frame.
pub fn symbolic(s: &Sym, lines: &Lines, file: &Path, t: &Template, k: &KitValues) -> Result<Frame, InputError> {
    let v = V { file, lines };
    let g = k.grid;
    let key = |name: &'static str| [At::K(name)];
    if s.cell.trim().is_empty() {
        return Err(v.err(&key("cell"), "cell", "the cell has no name"));
    }
    // the width first: a width past the limit is refused before any coordinate is made from it
    let width = on_grid(s.width_um, g).map_err(|m| v.err(&key("width_um"), "width_um", m))?;
    let max = um(t.cell.max_width_um);
    if width <= 0 {
        return Err(v.err(&key("width_um"), "width_um", format!("{} um: a cell's width must be positive", s.width_um)));
    }
    if width > max {
        return Err(v.err(&key("width_um"), "width_um", format!("{} um is wider than the widest cell cmlgen draws, {} um (tech/template.toml, [cell] max_width_um)", s.width_um, t.cell.max_width_um)));
    }
    let step = um(t.cell.width_step_um);
    if width % step != 0 {
        return Err(v.err(&key("width_um"), "width_um", format!("{} um is not a whole number of {} um steps", s.width_um, t.cell.width_step_um)));
    }
    let (px, py) = (um(t.grid.v_track_um), um(t.grid.h_track_um));
    let height = t.cell.height_tracks * py;
    let edge = |track: i64| t.rail.iter().find(|r| r.track == track).map(|r| r.net.clone());
    let (Some(bottom_net), Some(top_net)) = (edge(0), edge(t.cell.height_tracks)) else {
        return Err(InputError { file: "tech/template.toml".into(), line: None, item: "rail".into(), message: "the template needs a rail on the bottom and on the top edge".into() });
    };
    let f = Frame { width, height, px, py, cols: width / px, rows: t.cell.height_tracks, nwell_bottom: um(t.well.nwell_bottom_um), bottom_net, top_net };

    // ports, outputs and internal nets
    let rails: BTreeSet<&str> = t.rail.iter().map(|r| r.net.as_str()).collect();
    let mut ports = BTreeSet::new();
    for (i, p) in s.ports.iter().enumerate() {
        let at = [At::K("ports"), At::I(i)];
        if p.trim().is_empty() || p.contains(char::is_whitespace) {
            return Err(v.err(&at, "ports", format!("port {p:?} is not a net name")));
        }
        if !ports.insert(p.as_str()) {
            return Err(v.err(&at, format!("port {p}"), "listed twice"));
        }
    }
    for r in &rails {
        if !ports.contains(r) {
            return Err(v.err(&key("ports"), "ports", format!("no port {r}: every cell carries the template's rail {r} and names it as a port")));
        }
    }
    let mut outputs = BTreeSet::new();
    for (i, o) in s.outputs.iter().enumerate() {
        let at = [At::K("outputs"), At::I(i)];
        if !ports.contains(o.as_str()) || rails.contains(o.as_str()) {
            return Err(v.err(&at, format!("output {o}"), "an output must be one of the cell's signal ports"));
        }
        if !outputs.insert(o.as_str()) {
            return Err(v.err(&at, format!("output {o}"), "listed twice"));
        }
    }
    let mut internal = BTreeSet::new();
    for (i, n) in s.nets.iter().enumerate() {
        let at = [At::K("nets"), At::I(i)];
        if n.trim().is_empty() || n.contains(char::is_whitespace) {
            return Err(v.err(&at, "nets", format!("net {n:?} is not a net name")));
        }
        if ports.contains(n.as_str()) {
            return Err(v.err(&at, format!("net {n}"), "is a port; nets lists the internal nets only"));
        }
        if !internal.insert(n.as_str()) {
            return Err(v.err(&at, format!("net {n}"), "listed twice"));
        }
    }
    let mut used: BTreeSet<String> = BTreeSet::new();
    let mut net = |name: &str, path: &[At], item: &str| -> Result<(), InputError> {
        if ports.contains(name) || internal.contains(name) {
            used.insert(name.to_string());
            Ok(())
        } else {
            Err(v.err(path, item.to_string(), format!("unknown net {name:?}: not a port and not in nets")))
        }
    };
    let col = |c: i64, path: &[At], item: &str| -> Result<(), InputError> {
        if c < 0 || c > f.cols {
            return Err(v.err(path, item.to_string(), format!("column {c} lies outside the cell, whose columns are 0 to {} ({} um wide)", f.cols, s.width_um)));
        }
        Ok(())
    };
    let track = |r: i64, path: &[At], item: &str| -> Result<(), InputError> {
        if r < 0 || r > f.rows {
            return Err(v.err(path, item.to_string(), format!("track {r} lies outside the cell, whose tracks are 0 to {}", f.rows)));
        }
        Ok(())
    };
    let rail_of = |n: &str| t.rail.iter().find(|r| r.net == n);

    let mut bare: Vec<(&str, [At; 4])> = Vec::new();
    for (i, run) in s.run.iter().enumerate() {
        let p = |k: &'static str| [At::K("run"), At::I(i), At::K(k)];
        let item = format!("run {}", i + 1);
        if f.body(&run.device).is_none() {
            return Err(v.err(&p("device"), &item, format!("device {}: the compactor draws {} and {} runs only", run.device, crate::sym::NMOS, crate::sym::PMOS)));
        }
        let w = on_grid(run.w, g).map_err(|m| v.err(&p("w"), &item, format!("w: {m}")))?;
        if w <= 0 {
            return Err(v.err(&p("w"), &item, format!("w {} um: a finger's width must be positive", run.w)));
        }
        if run.items.is_empty() {
            return Err(v.err(&p("items"), &item, "a run with no items"));
        }
        col(run.first, &p("first"), &item)?;
        let mut c = run.first;
        for (k, it) in run.items.iter().enumerate() {
            let at = [At::K("run"), At::I(i), At::K("items"), At::I(k)];
            let what = format!("run {} item {}", i + 1, k + 1);
            let strip_due = k % 2 == 0;
            match (&it.strip, &it.gate) {
                (Some(n), None) => {
                    if !strip_due {
                        return Err(v.err(&at, &what, format!("strip {n} follows a strip: two strips with no gate between them short their nets through the Activ")));
                    }
                    if it.cols < 1 {
                        return Err(v.err(&at, &what, format!("strip {n} over {} columns: a strip takes one column or more", it.cols)));
                    }
                    if it.l.is_some() || it.device.is_some() || it.contact {
                        return Err(v.err(&at, &what, format!("strip {n}: l, device and contact belong to gates")));
                    }
                    if it.bare && (k == 0 || k + 1 == run.items.len() || it.pass_under) {
                        return Err(v.err(&at, &what, format!("strip {n} is bare: only the diffusion between two gates may go uncontacted, and nothing passes under it")));
                    }
                    if it.bare {
                        bare.push((n.as_str(), at));
                    }
                    net(n, &at, &what)?;
                    c = c.saturating_add(it.cols);
                }
                (None, Some(n)) => {
                    if strip_due {
                        return Err(v.err(&at, &what, format!("gate {n} has no strip on its {} side: a run alternates strip, gate, strip and ends on strips", if k == 0 { "left" } else { "left (it follows a gate)" })));
                    }
                    if it.cols != 1 || it.pass_under || it.bare {
                        return Err(v.err(&at, &what, format!("gate {n}: cols, pass_under and bare belong to strips")));
                    }
                    let l = it.l.ok_or_else(|| v.err(&at, &what, format!("gate {n} has no l")))?;
                    let l_nm = on_grid(l, g).map_err(|m| v.err(&at, &what, format!("gate {n}: l {m}")))?;
                    if l_nm <= 0 {
                        return Err(v.err(&at, &what, format!("gate {n}: l {l} um must be positive")));
                    }
                    match &it.device {
                        Some(d) if !d.trim().is_empty() => {}
                        _ => return Err(v.err(&at, &what, format!("gate {n} names no device: give the CDL device it is a finger of"))),
                    }
                    net(n, &at, &what)?;
                    c += 1;
                }
                _ => return Err(v.err(&at, &what, "give a strip or a gate, not both and not neither")),
            }
        }
        if run.items.len() % 2 == 0 {
            return Err(v.err(&[At::K("run"), At::I(i), At::K("items"), At::I(run.items.len() - 1)], &item, "the run ends on a gate: the last gate has no strip on its right"));
        }
        // the last column the run takes
        col(c - 1, &p("first"), &format!("{item} (columns {} to {})", run.first, c - 1))?;
    }

    let mut names = BTreeSet::new();
    for (i, r) in s.resistor.iter().enumerate() {
        let p = |k: &'static str| [At::K("resistor"), At::I(i), At::K(k)];
        let item = format!("resistor {}", r.name);
        if r.name.trim().is_empty() || !names.insert(r.name.as_str()) {
            return Err(v.err(&p("name"), &item, "a resistor needs a name of its own (the CDL's instance name)"));
        }
        if r.device != "rppd" {
            return Err(v.err(&p("device"), &item, format!("device {}: the compactor draws rppd resistors only", r.device)));
        }
        let w = on_grid(r.w, g).map_err(|m| v.err(&p("w"), &item, format!("w: {m}")))?;
        if w < k.rppd_w {
            return Err(v.err(&p("w"), &item, format!("w {} um is narrower than the kit's rppd, {} um (Rppd_a)", r.w, k.rppd_w as f64 / 1000.0)));
        }
        let l = on_grid(r.l, g).map_err(|m| v.err(&p("l"), &item, format!("length: {m}")))?;
        if l <= 0 {
            return Err(v.err(&p("l"), &item, format!("length l = {} um: a resistor's length must be positive", r.l)));
        }
        let y = on_grid(r.y, g).map_err(|m| v.err(&p("y"), &item, format!("y: {m}")))?;
        if y - w / 2 < 0 || y + w / 2 > f.height {
            return Err(v.err(&p("y"), &item, format!("y {} um puts the body outside the cell (0 to {} um)", r.y, f.height as f64 / 1000.0)));
        }
        col(r.head, &p("head"), &item)?;
        track(r.access, &p("access"), &item)?;
        net(&r.net, &p("net"), &item)?;
        match (&r.supply, &r.far) {
            (Some(_), Some(_)) => return Err(v.err(&p("far"), &item, "the far head takes supply (a Metal1 rail) or far (a routed net), not both")),
            (None, None) => return Err(v.err(&p("name"), &item, "no far head: give supply (a Metal1 rail, joined by a riser) or far (a net the router joins)")),
            (Some(sup), None) => {
                net(sup, &p("supply"), &item)?;
                let rail = rail_of(sup).ok_or_else(|| v.err(&p("supply"), &item, format!("supply {sup} has no rail in the template")))?;
                // the riser is Metal1: it meets only a Metal1 rail
                if rail.layer != "Metal1" {
                    return Err(v.err(&p("supply"), &item, format!("supply {sup}: its rail is on {}, and a head's Metal1 riser joins only a Metal1 rail; give far = \"{sup}\" for a head the router joins", rail.layer)));
                }
                if r.far_access.is_some() {
                    return Err(v.err(&p("far_access"), &item, "far_access belongs to a far head on a routed net (far)"));
                }
            }
            (None, Some(far)) => {
                net(far, &p("far"), &item)?;
                let at = r.far_access.ok_or_else(|| v.err(&p("far"), &item, format!("far {far} has no far_access: the Metal1 track where the router joins the head")))?;
                track(at, &p("far_access"), &item)?;
            }
        }
        if r.net == r.far_net() {
            return Err(v.err(&p("net"), &item, "both heads on one net: the resistor would be shorted"));
        }
        if r.toward != "east" && r.toward != "west" {
            return Err(v.err(&p("toward"), &item, format!("toward {}: east or west", r.toward)));
        }
    }

    for (i, tie) in s.tie.iter().enumerate() {
        let p = |k: &'static str| [At::K("tie"), At::I(i), At::K(k)];
        let item = format!("tie {} ({})", i + 1, tie.net);
        let from = on_grid(tie.from, g).map_err(|m| v.err(&p("from"), &item, format!("from: {m}")))?;
        let to = on_grid(tie.to, g).map_err(|m| v.err(&p("to"), &item, format!("to: {m}")))?;
        let y = on_grid(tie.y, g).map_err(|m| v.err(&p("y"), &item, format!("y: {m}")))?;
        if from < 0 || from >= to {
            return Err(v.err(&p("from"), &item, format!("from {} to {} um: a tie runs left to right from x = 0 or more", tie.from, tie.to)));
        }
        if to > f.width {
            return Err(v.err(&p("to"), &item, format!("to {} um lies past the cell's right side at {} um", tie.to, s.width_um)));
        }
        if y < 0 || y > f.height {
            return Err(v.err(&p("y"), &item, format!("y {} um lies outside the cell (0 to {} um)", tie.y, f.height as f64 / 1000.0)));
        }
        net(&tie.net, &p("net"), &item)?;
        let (want, inside) = match tie.kind.as_str() {
            "substrate" => (&f.bottom_net, y < f.nwell_bottom),
            "nwell" => (&f.top_net, y > f.nwell_bottom),
            other => return Err(v.err(&p("kind"), &item, format!("kind {other}: substrate or nwell"))),
        };
        if &tie.net != want {
            return Err(v.err(&p("net"), &item, format!("a {} tie joins {want}, not {}", tie.kind, tie.net)));
        }
        if !inside {
            return Err(v.err(&p("y"), &item, format!("{} tie at y {} um lies {} the NWell's lower edge ({} um)", if tie.kind == "nwell" { "an NWell" } else { "a substrate" }, tie.y, if tie.kind == "nwell" { "below" } else { "above" }, t.well.nwell_bottom_um)));
        }
    }

    for (i, st) in s.strap.iter().enumerate() {
        let p = |k: &'static str| [At::K("strap"), At::I(i), At::K(k)];
        let item = format!("strap {}", st.net);
        net(&st.net, &p("net"), &item)?;
        let rail = rail_of(&st.net).ok_or_else(|| v.err(&p("net"), &item, format!("{} has no rail in the template", st.net)))?;
        col(st.col, &p("col"), &item)?;
        if st.at != rail.track {
            return Err(v.err(&p("at"), &item, format!("at = {}: the {} rail is on track {}, where the strap's via must land", st.at, st.net, rail.track)));
        }
        if !router::tech::METALS.contains(&st.layer.as_str()) {
            return Err(v.err(&p("layer"), &item, format!("layer {}: one of {}", st.layer, router::tech::METALS.join(", "))));
        }
    }

    for (i, pr) in s.pair.iter().enumerate() {
        let p = |k: &'static str| [At::K("pair"), At::I(i), At::K(k)];
        let item = format!("pair {}/{}", pr.p, pr.n);
        if pr.p.is_empty() || pr.n.is_empty() || pr.p == pr.n {
            return Err(v.err(&p(if pr.p.is_empty() { "p" } else { "n" }), &item, "a pair needs two legs on two nets"));
        }
        net(&pr.p, &p("p"), &item)?;
        net(&pr.n, &p("n"), &item)?;
        if pr.kind != "fan" && pr.kind != "twist" && pr.kind != "cross" {
            return Err(v.err(&p("kind"), &item, format!("kind {}: fan, twist or cross", pr.kind)));
        }
        if pr.kind != "cross" && (pr.drains.is_some() || pr.turn.is_some()) {
            return Err(v.err(&p(if pr.drains.is_some() { "drains" } else { "turn" }), &item, format!("drains and turn belong to a cross, not a {}", pr.kind)));
        }
        if pr.kind == "cross" {
            let (Some(drains), Some(turn)) = (&pr.drains, pr.turn) else {
                return Err(v.err(&p("kind"), &item, "a cross needs drains (P's and N's columns) and turn (P's and N's Metal3 tracks)"));
            };
            for (k, side) in drains.iter().enumerate() {
                if side.is_empty() {
                    return Err(v.err(&p("drains"), &item, format!("{} has no drain", if k == 0 { "P" } else { "N" })));
                }
                for c in side {
                    col(*c, &p("drains"), &item)?;
                }
            }
            if drains[0].iter().any(|c| *c < pr.pin) || drains[1].iter().any(|c| *c > pr.pin - 1) {
                return Err(v.err(&p("drains"), &item, format!("P's drains lie at or right of its pin column {}, N's at or left of {}", pr.pin, pr.pin - 1)));
            }
            if pr.to[1] != pr.pin + 1 || pr.to[0] >= pr.pin - 1 {
                return Err(v.err(&p("to"), &item, format!("N's gate is on column {} (N's pin), P's left of column {}", pr.pin + 1, pr.pin - 1)));
            }
            for r in turn {
                track(r, &p("turn"), &item)?;
            }
            if turn[0] == turn[1] || turn[0].max(turn[1]) >= pr.row || turn[0].min(turn[1]) <= t.gate_row() {
                return Err(v.err(&p("turn"), &item, format!("two different tracks between the gate contacts' track {} and row {}", t.gate_row(), pr.row)));
            }
        }
        col(pr.pin, &p("pin"), &item)?;
        col(pr.pin + 1, &p("pin"), &format!("{item} (N's pin)"))?;
        for c in pr.to {
            col(c, &p("to"), &item)?;
        }
        for r in pr.pin_rows {
            track(r, &p("pin_rows"), &item)?;
        }
        track(pr.row, &p("row"), &item)?;
        if pr.kind == "twist" {
            track(pr.row + 1, &p("row"), &format!("{item} (N turns one track higher)"))?;
        }
        // both legs at the same tracks
        access(&v, t, &f, &pr.access, ("pair", i), &item, "a pair's pins need")?;
    }
    let mut pinned: BTreeSet<&str> = s.pair.iter().flat_map(|pr| [pr.p.as_str(), pr.n.as_str()]).collect();
    for (i, pn) in s.pin.iter().enumerate() {
        let p = |k: &'static str| [At::K("pin"), At::I(i), At::K(k)];
        let item = format!("pin {}", pn.net);
        net(&pn.net, &p("net"), &item)?;
        if !ports.contains(pn.net.as_str()) || rails.contains(pn.net.as_str()) {
            return Err(v.err(&p("net"), &item, format!("{} is not a signal port: a pin is drawn for a signal port only", pn.net)));
        }
        if !pinned.insert(pn.net.as_str()) {
            return Err(v.err(&p("net"), &item, format!("{} already has a pin (a pair's leg or another [[pin]]): a port takes one pin", pn.net)));
        }
        col(pn.col, &p("col"), &item)?;
        for r in pn.rows {
            track(r, &p("rows"), &item)?;
        }
        access(&v, t, &f, &pn.access, ("pin", i), &item, "a pin needs")?;
    }
    // a bare strip has no metal, so its net must be the diffusion alone: named by no other item
    for (n, at) in &bare {
        let strips = s.run.iter().flat_map(|r| &r.items).filter(|it| it.strip.as_deref() == Some(*n)).count();
        let gates = s.run.iter().flat_map(|r| &r.items).filter(|it| it.gate.as_deref() == Some(*n)).count();
        let elsewhere = ports.contains(n)
            || s.route.iter().any(|r| r == n)
            || s.resistor.iter().any(|r| r.net == *n)
            || s.tie.iter().any(|t| t.net == *n)
            || s.strap.iter().any(|t| t.net == *n)
            || s.pair.iter().any(|p| p.p == *n || p.n == *n)
            || s.pin.iter().any(|p| p.net == *n);
        if strips > 1 || gates > 0 || elsewhere {
            return Err(v.err(at, format!("strip {n}"), format!("strip {n} is bare, with no contact or metal, but {n} is named elsewhere too, which could never reach it")));
        }
    }
    // every signal port has a pin, drawn by a pair or a [[pin]]; no other would have access
    for (i, port) in s.ports.iter().enumerate() {
        if !rails.contains(port.as_str()) && !pinned.contains(port.as_str()) {
            return Err(v.err(&[At::K("ports"), At::I(i)], format!("port {port}"), "a signal port must be a leg of a [[pair]] or have a [[pin]], which draws its pin and its access"));
        }
    }
    if !crate::sym::LEF_CLASSES.contains(&s.lef_class.as_str()) {
        return Err(v.err(&key("lef_class"), "lef_class", format!("{:?}: one of {}", s.lef_class, crate::sym::LEF_CLASSES.join(", "))));
    }

    let mut ended = BTreeSet::new();
    for (i, n) in s.ends.iter().enumerate() {
        let at = [At::K("ends"), At::I(i)];
        match rail_of(n) {
            Some(r) if r.may_end => {}
            Some(_) => return Err(v.err(&at, format!("ends {n}"), format!("the template's {n} rail runs through every cell; only a rail with may_end = true (tech/template.toml) may end in one"))),
            None => return Err(v.err(&at, format!("ends {n}"), format!("{n} is not one of the template's rails"))),
        }
        if !ended.insert(n.as_str()) {
            return Err(v.err(&at, format!("ends {n}"), "listed twice"));
        }
    }

    let mut routed = BTreeSet::new();
    for (i, n) in s.route.iter().enumerate() {
        let at = [At::K("route"), At::I(i)];
        net(n, &at, &format!("route {n}"))?;
        if !routed.insert(n.as_str()) {
            return Err(v.err(&at, format!("route {n}"), "listed twice"));
        }
    }
    // a single pin and a far head on a routed net are joined to their net by the router alone
    for (i, pn) in s.pin.iter().enumerate() {
        if !routed.contains(pn.net.as_str()) {
            return Err(v.err(&[At::K("pin"), At::I(i), At::K("net")], format!("pin {}", pn.net), format!("{} is not in route: nothing would join the pin to its net", pn.net)));
        }
    }
    for (i, r) in s.resistor.iter().enumerate() {
        if let (None, Some(far)) = (&r.supply, &r.far) {
            if !routed.contains(far.as_str()) {
                return Err(v.err(&[At::K("resistor"), At::I(i), At::K("far")], format!("resistor {}", r.name), format!("far {far} is not in route: nothing would join the head to its net")));
            }
        }
    }
    for (i, n) in s.nets.iter().enumerate() {
        if !used.contains(n) {
            return Err(v.err(&[At::K("nets"), At::I(i)], format!("net {n}"), "declared, but no device, wire or pair uses it"));
        }
    }
    Ok(f)
}

/// Pin access: two or more tracks of the layer above the pins, inside
/// the cell, off that layer's rails and none twice. `owner` is the pin's table and index.
fn access(v: &V, t: &Template, f: &Frame, list: &[i64], owner: (&'static str, usize), item: &str, need: &str) -> Result<(), InputError> {
    let above = access_layer(t);
    let mut seen = BTreeSet::new();
    for (k, &r) in list.iter().enumerate() {
        let at = [At::K(owner.0), At::I(owner.1), At::K("access"), At::I(k)];
        if r <= 0 || r >= f.rows {
            return Err(v.err(&at, item, format!("access track {r}: a via there would reach past the cell's edge; the inner tracks are 1 to {}", f.rows - 1)));
        }
        if let Some(rail) = t.rail.iter().find(|rl| Some(rl.layer.as_str()) == above && rl.track == r) {
            return Err(v.err(&at, item, format!("access track {r} is the {} rail's track on {}", rail.net, rail.layer)));
        }
        if !seen.insert(r) {
            return Err(v.err(&at, item, format!("access track {r} listed twice")));
        }
    }
    if seen.len() < 2 {
        return Err(v.err(&[At::K(owner.0), At::I(owner.1), At::K("access")], item, format!("{} access track(s): {need} two or more, so that a router always finds one free", seen.len())));
    }
    Ok(())
}

/// The routing layer above the template's pin layer, where a pin's access vias land.
pub fn access_layer(t: &Template) -> Option<&'static str> {
    let m = router::tech::METALS.iter().position(|n| *n == t.pins.layer)?;
    router::tech::METALS.get(m + 1).copied()
}

/// One device as the symbolic cell draws it: its fingers with their strips.
struct Drawn<'a> {
    model: &'a str,
    /// (run, item) of each finger
    at: Vec<(usize, usize)>,
    w_nm: i64,
    l_nm: Vec<i64>,
    gates: Vec<&'a str>,
    sides: Vec<[&'a str; 2]>,
}

fn same_pair(a: [&str; 2], b: [&str; 2]) -> bool {
    (a[0] == b[0] && a[1] == b[1]) || (a[0] == b[1] && a[1] == b[0])
}

/// A CDL parameter in nm, or None when absent.
fn param_nm(d: &crate::cdl::Device, k: &str) -> Option<i64> {
    d.params.get(k).map(|v| (v * 1e9).round() as i64)
}

fn count(d: &crate::cdl::Device, k: &str) -> f64 {
    d.params.get(k).copied().unwrap_or(1.0)
}

/// The symbolic cell against its hand CDL: the ports in order, and every device with its terminals'
/// nets and its sizes. A difference names both lines.
pub fn against_cdl(s: &Sym, lines: &Lines, file: &Path, cdl: &Cdl, f: &Frame, grid: i64) -> Result<(), InputError> {
    let v = V { file, lines };
    if s.ports != cdl.ports {
        return Err(v.err(&[At::K("ports")], "ports", format!("[{}] differ from the CDL's .SUBCKT {} [{}] ({})", s.ports.join(" "), cdl.name, cdl.ports.join(" "), cdl.at(cdl.line))));
    }
    let mut drawn: BTreeMap<&str, Drawn> = BTreeMap::new();
    for (i, run) in s.run.iter().enumerate() {
        let w = on_grid(run.w, grid).unwrap_or(0);
        for (k, it) in run.items.iter().enumerate() {
            let (Some(gate), Some(name)) = (&it.gate, &it.device) else { continue };
            let left = run.items[k - 1].strip.as_deref().unwrap_or("");
            let right = run.items[k + 1].strip.as_deref().unwrap_or("");
            let d = drawn.entry(name).or_insert(Drawn { model: &run.device, at: vec![], w_nm: w, l_nm: vec![], gates: vec![], sides: vec![] });
            let at = [At::K("run"), At::I(i), At::K("items"), At::I(k)];
            if d.model != run.device || d.w_nm != w {
                return Err(v.err(&at, format!("gate {gate} ({name})"), format!("a finger of {name} in a run of another device or finger width")));
            }
            d.at.push((i, k));
            d.l_nm.push(on_grid(it.l.unwrap_or(0.0), grid).unwrap_or(0));
            d.gates.push(gate);
            d.sides.push([left, right]);
        }
    }
    for (name, d) in &drawn {
        let (i, k) = d.at[0];
        let at = [At::K("run"), At::I(i), At::K("items"), At::I(k)];
        let item = format!("device {name}");
        let c = cdl.device(name).ok_or_else(|| v.err(&at, &item, format!("no device {name} in the CDL ({})", cdl.file.display())))?;
        let there = cdl.at(c.line);
        if !c.name.starts_with(['M', 'm']) || !c.model.eq_ignore_ascii_case(d.model) {
            return Err(v.err(&at, &item, format!("drawn as {}, but the CDL has {} {} ({there})", d.model, c.name, c.model)));
        }
        let (drain, gate, source, body) = (c.nets[0].as_str(), c.nets[1].as_str(), c.nets[2].as_str(), c.nets[3].as_str());
        for (n, &(fi, fk)) in d.at.iter().enumerate() {
            let at = [At::K("run"), At::I(fi), At::K("items"), At::I(fk)];
            if d.gates[n] != gate {
                return Err(v.err(&at, &item, format!("gate on {}, but the CDL's gate is on {gate} ({there})", d.gates[n])));
            }
            if !same_pair(d.sides[n], [drain, source]) {
                return Err(v.err(&at, &item, format!("a finger between strips {} and {}, but the CDL's drain and source are {drain} and {source} ({there})", d.sides[n][0], d.sides[n][1])));
            }
            if d.l_nm[n] != param_nm(c, "l").unwrap_or(-1) {
                return Err(v.err(&at, &item, format!("l {} um, but the CDL's l is {} ({there})", d.l_nm[n] as f64 / 1000.0, show(c, "l"))));
            }
        }
        let (want, well) = f.body(d.model).unwrap_or_default();
        if body != want {
            return Err(v.err(&at, &item, format!("the CDL's body is {body}, but an {} sits in {well}, which cml_tap ties to {want} ({there})", d.model)));
        }
        let fingers = d.at.len() as i64;
        if count(c, "m") != 1.0 {
            return Err(v.err(&at, &item, format!("the CDL gives m = {}; fingers are drawn from ng, so m must be 1 ({there})", count(c, "m"))));
        }
        if count(c, "ng") != fingers as f64 {
            return Err(v.err(&at, &item, format!("{fingers} finger(s) drawn, but the CDL's ng is {} ({there})", count(c, "ng"))));
        }
        if param_nm(c, "w") != Some(fingers * d.w_nm) {
            return Err(v.err(&[At::K("run"), At::I(i), At::K("w")], &item, format!("{fingers} finger(s) of {} um make w = {} um, but the CDL's w is {} ({there})", d.w_nm as f64 / 1000.0, (fingers * d.w_nm) as f64 / 1000.0, show(c, "w"))));
        }
    }
    for (i, r) in s.resistor.iter().enumerate() {
        let p = |k: &'static str| [At::K("resistor"), At::I(i), At::K(k)];
        let item = format!("resistor {}", r.name);
        let c = cdl.device(&r.name).ok_or_else(|| v.err(&p("name"), &item, format!("no instance {} in the CDL ({})", r.name, cdl.file.display())))?;
        let there = cdl.at(c.line);
        if !c.name.starts_with(['X', 'x']) || !c.model.eq_ignore_ascii_case(&r.device) {
            return Err(v.err(&p("device"), &item, format!("drawn as {}, but the CDL has {} {} ({there})", r.device, c.name, c.model)));
        }
        if !same_pair([&r.net, r.far_net()], [&c.nets[0], &c.nets[1]]) {
            return Err(v.err(&p("net"), &item, format!("heads on {} and {}, but the CDL's are {} and {} ({there})", r.net, r.far_net(), c.nets[0], c.nets[1])));
        }
        let (w, y) = (um(r.w), um(r.y));
        let body = if y - w / 2 >= f.nwell_bottom { &f.top_net } else { &f.bottom_net };
        if &c.nets[2] != body {
            return Err(v.err(&p("y"), &item, format!("drawn over the well of {body}, but the CDL's body is {} ({there})", c.nets[2])));
        }
        if param_nm(c, "w") != Some(w) {
            return Err(v.err(&p("w"), &item, format!("w {} um, but the CDL's w is {} ({there})", r.w, show(c, "w"))));
        }
        if param_nm(c, "l") != Some(um(r.l)) {
            return Err(v.err(&p("l"), &item, format!("length {} um, but the CDL's l is {} ({there})", r.l, show(c, "l"))));
        }
        if c.params.get("b").copied().unwrap_or(0.0) != 0.0 || count(c, "m") != 1.0 {
            return Err(v.err(&p("name"), &item, format!("the compactor draws one straight body (b = 0, m = 1), as the CDL must give it ({there})")));
        }
    }
    for c in &cdl.devices {
        let known = drawn.keys().any(|n| n.eq_ignore_ascii_case(&c.name)) || s.resistor.iter().any(|r| r.name.eq_ignore_ascii_case(&c.name));
        if !known {
            return Err(InputError {
                file: cdl.file.clone(),
                line: Some(c.line),
                item: format!("device {}", c.name),
                message: format!("in the CDL but not in the symbolic cell {}", file.display()),
            });
        }
    }
    Ok(())
}

fn show(d: &crate::cdl::Device, k: &str) -> String {
    match d.params.get(k) {
        Some(v) => format!("{} um", (v * 1e9).round() / 1000.0),
        None => "not given".into(),
    }
}
