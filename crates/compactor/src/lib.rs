//! Places a symbolic cell's devices on the template grid and draws them as the kit's device
//! recognition expects: sg13_lv_nmos from Activ and GatPoly, rppd from GatPoly under pSD,
//! SalBlock, PolyRes and EXTBlock; then rails, well, ties, straps; then hands the nets to the
//! router and draws the pins. Every size comes from the kit's rule table or the template.

pub mod cdl;
pub mod sym;
pub mod validate;

use router::pair::{Pair, PairReport};
use router::{Router, Tech};
use rules::geom::{um, Drawing, Label, Rect};
use rules::{Kit, KitError};
use std::path::Path;
use sym::{At, InputError, Lines, Template};

#[derive(Debug)]
pub enum Error {
    Input(InputError),
    Kit(KitError),
}

impl std::fmt::Display for Error {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Error::Input(e) => write!(f, "{e}"),
            Error::Kit(e) => write!(f, "{e}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<KitError> for Error {
    fn from(e: KitError) -> Error {
        Error::Kit(e)
    }
}
impl From<InputError> for Error {
    fn from(e: InputError) -> Error {
        Error::Input(e)
    }
}

/// The rule values the drawing uses, read once by name.
struct R {
    grid: i64,
    cnt: i64,       // Cnt_a: contact size
    cnt_space: i64, // Cnt_b
    act_cnt: i64,   // Cnt_c: Activ enclosure of Cont
    poly_cnt: i64,  // Cnt_d: GatPoly enclosure of Cont
    cnt_poly_act: i64, // Cnt_e: Cont on GatPoly to Activ
    poly_act: i64,  // Gat_d: GatPoly to Activ
    endcap: i64,    // Gat_c: GatPoly past Activ
    m1_s: i64,
    m1_cap: i64,    // M1_c1: Metal1 endcap over Cont
    m1_area: i64,
    psd_enc: i64,   // pSD_c
    rppd_w: i64,    // Rppd_a
    rppd_psd: i64,  // Rppd_b
    rppd_sal: i64,  // Rppd_c: SalBlock to Cont, exactly
    rppd_ext: i64,  // Rppd_d
    sal_over: i64,  // Sal_c
    sal_s: i64,     // Sal_b
    psd_s: i64,     // pSD_b
    ext_s: i64,     // EXTB_b
}

impl R {
    fn read(kit: &Kit) -> Result<R, KitError> {
        Ok(R {
            grid: kit.nm("grid")?,
            cnt: kit.nm("Cnt_a")?,
            cnt_space: kit.nm("Cnt_b")?,
            act_cnt: kit.nm("Cnt_c")?,
            poly_cnt: kit.nm("Cnt_d")?,
            cnt_poly_act: kit.nm("Cnt_e")?,
            poly_act: kit.nm("Gat_d")?,
            endcap: kit.nm("Gat_c")?,
            m1_s: kit.nm("M1_b")?,
            m1_cap: kit.nm("M1_c1")?,
            m1_area: (kit.rule("M1_d")? * 1e6).round() as i64,
            psd_enc: kit.nm("pSD_c")?,
            rppd_w: kit.nm("Rppd_a")?,
            rppd_psd: kit.nm("Rppd_b")?,
            rppd_sal: kit.nm("Rppd_c")?,
            rppd_ext: kit.nm("Rppd_d")?,
            sal_over: kit.nm("Sal_c")?,
            sal_s: kit.nm("Sal_b")?,
            psd_s: kit.nm("pSD_b")?,
            ext_s: kit.nm("EXTB_b")?,
        })
    }
}

/// What the compactor made: the drawing, the pair reports and the template's pitches.
pub struct Built {
    pub drawing: Drawing,
    pub pairs: Vec<PairReport>,
    pub ports: Vec<String>,
    pub outputs: Vec<String>,
    pub site: String,
    /// the LEF class, as LEF writes it
    pub lef_class: String,
}

struct Ctx<'a> {
    r: R,
    t: &'a Template,
    px: i64,
    py: i64,
    h: i64,
    d: Drawing,
}

impl<'a> Ctx<'a> {
    fn x(&self, c: i64) -> i64 {
        c * self.px
    }
    fn y(&self, row: i64) -> i64 {
        row * self.py
    }
    fn rail(&self, net: &str) -> Option<&'a sym::Rail> {
        self.t.rail.iter().find(|r| r.net == net)
    }
    /// The Metal1 via landing the template allows: Via1 pad across, long enough for M1's area.
    fn landing(&self, tech: &Tech) -> (i64, i64) {
        let (w, h) = tech.pad(0, 0, true);
        (w, h.max(tech.area_length(0, w)))
    }
    /// The y band of the MOS strips' contacts: from above the VSS rail to below the gate contacts.
    fn band(&self, tech: &Tech) -> (i64, i64, i64) {
        let r = &self.r;
        let rail = self.rail("VSS").map(|x| um(x.width_um) / 2).unwrap_or(0);
        let cnt_lo = rail + r.m1_s + r.m1_cap;
        let act_lo = cnt_lo - r.act_cnt;
        let gate_y = self.y(self.gate_row());
        let act_hi = gate_y - r.cnt / 2 - r.cnt_poly_act;
        let cnt_hi = gate_y - self.landing(tech).1 / 2 - r.m1_s - r.m1_cap;
        (act_lo, act_hi, cnt_hi.min(act_hi - r.act_cnt))
    }
    fn gate_row(&self) -> i64 {
        self.rail("VBN").map(|r| r.track).unwrap_or(5)
    }
    /// Whether `net` touches Metal1 only in via landings (the template's `landings_only`: VBN).
    fn landings_only(&self, net: &str) -> bool {
        self.rail(net).is_some_and(|r| r.landings_only)
    }
    /// Why Metal1 `m1` of `net` breaks its net's landings-only rule (design review DR2), if it does.
    fn past_landing(&self, tech: &Tech, net: &str, m1: &Rect) -> Option<String> {
        let (lw, lh) = self.landing(tech);
        if !self.landings_only(net) || fits_landing(m1, (lw, lh)) {
            return None;
        }
        Some(format!(
            "{net} would be a Metal1 shape {} x {} um, larger than one via landing ({} x {} um); {net} touches Metal1 only in via landings (design review DR2; tech/template.toml, landings_only)",
            at_um(m1.width()),
            at_um(m1.height()),
            at_um(lw),
            at_um(lh)
        ))
    }
}

/// A box no larger than one landing of (short, long) sides, either way round.
fn fits_landing(r: &Rect, landing: (i64, i64)) -> bool {
    let (short, long) = (landing.0.min(landing.1), landing.0.max(landing.1));
    r.width().min(r.height()) <= short && r.width().max(r.height()) <= long
}

/// Where the drawing may reach (the template's outline, design review DR11): inside the box,
/// except the edge rails with their landings, up to the rail's half width past the top and bottom
/// edges, and NWell up to its line.
struct Outline {
    width: i64,
    height: i64,
    bottom: (String, i64),
    top: (String, i64),
    nwell_top: i64,
}

fn at_um(v: i64) -> String {
    format!("{:.3}", v as f64 / 1000.0)
}

/// The routing stack's layers: the only ones a rail's landing is drawn on.
fn routing(layer: &str) -> bool {
    let base = layer.split('.').next().unwrap_or("");
    router::tech::METALS.contains(&base) || router::tech::VIAS.contains(&base)
}

impl Outline {
    fn new(t: &Template, f: &validate::Frame) -> Outline {
        let half = |net: &str| t.rail.iter().find(|r| r.net == net).map(|r| um(r.width_um) / 2).unwrap_or(0);
        Outline {
            width: f.width,
            height: f.height,
            bottom: (f.bottom_net.clone(), half(&f.bottom_net)),
            top: (f.top_net.clone(), half(&f.top_net)),
            nwell_top: um(t.well.nwell_top_um),
        }
    }

    /// Why `r` on `layer` (of `net`) breaks the outline, if it does.
    fn past(&self, layer: &str, r: &Rect, net: Option<&str>) -> Option<String> {
        if r.x0 < 0 {
            return Some(format!("{layer} reaches x = {} um, past the cell's left side at 0", at_um(r.x0)));
        }
        if r.x1 > self.width {
            return Some(format!("{layer} reaches x = {} um, past the cell's right side at {} um", at_um(r.x1), at_um(self.width)));
        }
        let landing = |(rail, half): &(String, i64)| net == Some(rail.as_str()) && routing(layer) && *half > 0;
        if r.y0 < 0 {
            let (rail, half) = &self.bottom;
            if !landing(&self.bottom) || r.y0 < -half {
                return Some(format!("{layer} reaches y = {} um, past the bottom edge, where only the {rail} rail and its landings may reach, to y = {} um", at_um(r.y0), at_um(-half)));
            }
        }
        if r.y1 > self.height {
            let (rail, half) = &self.top;
            if layer == "NWell.drawing" {
                if r.y1 > self.nwell_top {
                    return Some(format!("NWell.drawing reaches y = {} um, past the NWell's line at {} um (tech/template.toml, nwell_top_um)", at_um(r.y1), at_um(self.nwell_top)));
                }
            } else if !landing(&self.top) || r.y1 > self.height + half {
                return Some(format!("{layer} reaches y = {} um, past the top edge, where only the {rail} rail and its landings may reach, to y = {} um", at_um(r.y1), at_um(self.height + half)));
            }
        }
        None
    }

    /// The first shape or label from `from` on that breaks the outline.
    fn first_past(&self, d: &Drawing, from: (usize, usize)) -> Option<(Option<String>, String)> {
        for s in &d.shapes[from.0..] {
            if let Some(why) = self.past(&s.layer, &s.rect, s.net.as_deref()) {
                return Some((s.net.clone(), why));
            }
        }
        for l in &d.labels[from.1..] {
            let point = Rect::new(l.x, l.y, l.x, l.y);
            if let Some(why) = self.past(&l.layer, &point, Some(&l.text)) {
                return Some((Some(l.text.clone()), format!("label {}: {why}", l.text)));
            }
        }
        None
    }
}

fn input(file: &Path, lines: &Lines, path: &[At], item: &str, message: String) -> Error {
    Error::Input(InputError { file: file.into(), line: lines.at(path), item: item.into(), message })
}

/// Builds the cell in folder `dir` (cells/NAME) from NAME.sym.toml, held to NAME.cdl.
pub fn build(kit: &Kit, template: &Template, dir: &Path) -> Result<Built, Error> {
    let name = dir.file_name().and_then(|n| n.to_str()).filter(|n| !n.is_empty()).ok_or_else(|| Error::Input(InputError {
        file: dir.into(),
        line: None,
        item: "cell folder".into(),
        message: "not a cell folder (cells/NAME holding NAME.sym.toml and NAME.cdl)".into(),
    }))?;
    let path = dir.join(format!("{name}.sym.toml"));
    if !dir.is_dir() {
        return Err(Error::Input(InputError { file: dir.into(), line: None, item: "cell folder".into(), message: "no such folder".into() }));
    }
    let (s, lines) = sym::read_sym(&path)?;
    if s.cell != name {
        return Err(input(&path, &lines, &[At::K("cell")], "cell", format!("cell {} does not match its folder {name}", s.cell)));
    }
    let r = R::read(kit)?;
    let frame = validate::symbolic(&s, &lines, &path, template, &validate::KitValues { grid: r.grid, rppd_w: r.rppd_w })?;
    let cdl = cdl::read(&dir.join(format!("{name}.cdl")), name)?;
    validate::against_cdl(&s, &lines, &path, &cdl, &frame, r.grid)?;

    let outline = Outline::new(template, &frame);
    let (px, py, h, width) = (frame.px, frame.py, frame.height, frame.width);
    let tech = Tech::new(kit, px, py, &template.grid.horizontal)?;
    let mut c = Ctx { r, t: template, px, py, h, d: Drawing { name: s.cell.clone(), width, height: h, ..Default::default() } };
    let mark = |c: &Ctx| (c.d.shapes.len(), c.d.labels.len());
    // each item's shapes are held to the outline as soon as they are drawn, so the error names it
    let held = |c: &Ctx, from: (usize, usize), at: &[At], item: &str| -> Result<(), Error> {
        match outline.first_past(&c.d, from) {
            Some((_, why)) => Err(input(&path, &lines, at, item, format!("{why}; nothing may lie outside the cell's outline"))),
            None => Ok(()),
        }
    };

    c.d.add(&template.cell.outline, Rect::new(0, 0, width, h), None);
    draw_rails(&mut c);
    c.d.add("NWell.drawing", Rect::new(0, frame.nwell_bottom, width, um(template.well.nwell_top_um)), None);
    for (i, run) in s.run.iter().enumerate() {
        let (at, m) = ([At::K("run"), At::I(i)], mark(&c));
        draw_run(&mut c, &tech, run).map_err(|e| input(&path, &lines, &at, &format!("run {}", i + 1), e))?;
        held(&c, m, &at, &format!("run {}", i + 1))?;
    }
    for (i, res) in s.resistor.iter().enumerate() {
        let (at, m, item) = ([At::K("resistor"), At::I(i), At::K("name")], mark(&c), format!("resistor {}", res.name));
        draw_resistor(&mut c, &tech, res).map_err(|e| input(&path, &lines, &at, &item, e))?;
        held(&c, m, &at, &item)?;
    }
    let m = mark(&c);
    merge_gaps(&mut c.d, &[("SalBlock.drawing", c.r.sal_s), ("pSD.drawing", c.r.psd_s), ("EXTBlock.drawing", c.r.ext_s)]);
    held(&c, m, &[At::K("resistor")], "resistors")?;
    for (i, tie) in s.tie.iter().enumerate() {
        let (at, m, item) = ([At::K("tie"), At::I(i)], mark(&c), format!("tie {} ({})", i + 1, tie.net));
        draw_tie(&mut c, tie).map_err(|e| input(&path, &lines, &at, &item, e))?;
        held(&c, m, &at, &item)?;
    }
    for (i, strap) in s.strap.iter().enumerate() {
        let (at, m, item) = ([At::K("strap"), At::I(i), At::K("net")], mark(&c), format!("strap {}", strap.net));
        draw_strap(&mut c, &tech, strap).map_err(|e| input(&path, &lines, &at, &item, e))?;
        held(&c, m, &at, &item)?;
    }

    // A single pin's Metal2, for the router to join its net to.
    let mut pins = Vec::new();
    for (i, pn) in s.pin.iter().enumerate() {
        let (at, item) = ([At::K("pin"), At::I(i)], format!("pin {}", pn.net));
        let (lo, hi) = (pn.rows[0].min(pn.rows[1]), pn.rows[0].max(pn.rows[1]));
        let m = mark(&c);
        draw_pin_metal(&mut c, &tech, &pn.net, pn.col, (lo, hi)).map_err(|e| input(&path, &lines, &at, &item, e))?;
        held(&c, m, &at, &item)?;
        pins.push(Pin { net: pn.net.clone(), col: pn.col, rows: (lo, hi), access: pn.access.clone(), owner: ("pin", i), item });
    }

    // The router joins what the devices left apart: pairs first, then single nets.
    let mut router = Router::new(&tech, &c.d, 2);
    for rail in template.rail.iter().filter(|r| r.landings_only) {
        router.keep_off_metal1(&rail.net);
    }
    let mut reports = Vec::new();
    for (i, p) in s.pair.iter().enumerate() {
        let (at, item) = ([At::K("pair"), At::I(i)], format!("pair {}/{}", p.p, p.n));
        let pair = match p.kind.as_str() {
            "fan" => Pair::fan(&format!("{}/{}", p.p, p.n), (&p.p, &p.n), p.pin, p.pin_rows[0], p.row, p.to[0], p.to[1]),
            _ => Pair::twist(&format!("{}/{}", p.p, p.n), (&p.p, &p.n), p.to[0], p.to[1], p.pin_rows[0], p.row, p.pin, p.pin_rows[1]),
        };
        reports.push(pair.draw(&mut router).map_err(|e| input(&path, &lines, &at, &item, e.to_string()))?);
        for (leg, col) in [(&pair.p, p.pin), (&pair.n, p.pin + 1)] {
            let rows: Vec<i64> = leg.path.iter().filter(|n| n.m == 1 && n.c == col).map(|n| n.r).collect();
            let (Some(lo), Some(hi)) = (rows.iter().min(), rows.iter().max()) else {
                return Err(input(&path, &lines, &at, &item, format!("leg {} never reaches its pin column {col} on Metal2", leg.net)));
            };
            pins.push(Pin { net: leg.net.clone(), col, rows: (*lo, *hi), access: p.access.clone(), owner: ("pair", i), item: item.clone() });
        }
    }
    for (i, net) in s.route.iter().enumerate() {
        router.route(net).map_err(|e| input(&path, &lines, &[At::K("route"), At::I(i)], &format!("route {net}"), e.to_string()))?;
    }
    router.meet_areas().map_err(|e| input(&path, &lines, &[At::K("route")], "route", e.to_string()))?;
    let m = mark(&c);
    for (layer, rect, net) in router.into_shapes(&c.d) {
        c.d.add(&layer, rect, Some(&net));
    }
    draw_pins(&mut c, &tech, &pins).map_err(|(k, e)| input(&path, &lines, &[At::K(pins[k].owner.0), At::I(pins[k].owner.1), At::K("access")], &pins[k].item, e))?;
    // the router's wires, by the entry that names their net; then the whole drawing once more
    if let Some((net, why)) = outline.first_past(&c.d, m) {
        let at = s.pair.iter().position(|p| Some(&p.p) == net.as_ref() || Some(&p.n) == net.as_ref()).map(|i| vec![At::K("pair"), At::I(i)]);
        let at = at.or_else(|| s.pin.iter().position(|p| Some(&p.net) == net.as_ref()).map(|i| vec![At::K("pin"), At::I(i)]));
        let at = at.or_else(|| s.route.iter().position(|n| Some(n) == net.as_ref()).map(|i| vec![At::K("route"), At::I(i)]));
        return Err(input(&path, &lines, &at.unwrap_or_default(), &format!("net {}", net.unwrap_or_default()), format!("{why}; nothing may lie outside the cell's outline")));
    }
    if let Some((_, why)) = outline.first_past(&c.d, (0, 0)) {
        return Err(input(&path, &lines, &[], "drawing", format!("{why}; nothing may lie outside the cell's outline")));
    }
    Ok(Built { drawing: c.d, pairs: reports, ports: s.ports.clone(), outputs: s.outputs.clone(), site: template.cell.site.clone(), lef_class: s.lef_class.clone() })
}

fn draw_rails(c: &mut Ctx) {
    let w = c.d.width;
    for rail in c.t.rail.clone() {
        let y = c.y(rail.track);
        let rect = Rect::centred(w / 2, y, w, um(rail.width_um));
        c.d.add(&format!("{}.drawing", rail.layer), rect, Some(&rail.net));
        c.d.add(&format!("{}.pin", rail.layer), rect, Some(&rail.net));
        c.d.labels.push(Label { layer: format!("{}.text", rail.layer), text: rail.net.clone(), x: w / 2, y });
        c.d.pins.push((rail.net.clone(), rail.layer.clone(), rect));
    }
}

/// Contacts of size `size` spaced `space` in [lo, hi], centred: their lower edges.
fn contacts(lo: i64, hi: i64, size: i64, space: i64, grid: i64) -> Vec<i64> {
    let n = ((hi - lo + space) / (size + space)).max(0);
    if n == 0 {
        return vec![];
    }
    let span = n * size + (n - 1) * space;
    let start = lo + ((hi - lo - span) / 2) / grid * grid;
    (0..n).map(|i| start + i * (size + space)).collect()
}

fn draw_run(c: &mut Ctx, tech: &Tech, run: &sym::Run) -> Result<(), String> {
    if run.device != "sg13_lv_nmos" {
        return Err(format!("device {} is not drawn by this compactor yet (sg13_lv_nmos only)", run.device));
    }
    let (act_lo, act_hi_max, cnt_hi) = c.band(tech);
    let act_hi = act_lo + um(run.w);
    if act_hi > act_hi_max {
        return Err(format!("w {} um does not fit the band below the gate contacts ({} um at most)", run.w, (act_hi_max - act_lo) as f64 / 1000.0));
    }
    let r = &c.r;
    let (cnt, half) = (r.cnt, r.cnt / 2);
    // a Metal1 wire or via pad on track 1 passes under a strip that starts above it
    let row1 = c.y(1) + tech.pad(0, 0, true).1 / 2 + r.m1_s + r.m1_cap;
    let gate_y = c.y(c.gate_row());
    let (lw, lh) = c.landing(tech);
    let mut col = run.first;
    let mut gates: Vec<(i64, String, i64, bool)> = Vec::new();
    let mut shapes: Vec<(&str, Rect, Option<String>)> = Vec::new();
    let first_x = c.x(run.first);
    let mut last_x = first_x;
    for (i, it) in run.items.iter().enumerate() {
        match (&it.strip, &it.gate) {
            (Some(net), None) => {
                let lo = if it.pass_under { (act_lo + r.act_cnt).max(row1) } else { act_lo + r.act_cnt };
                let hi = cnt_hi.min(act_hi - r.act_cnt);
                let ys = contacts(lo, hi, cnt, r.cnt_space, r.grid);
                if ys.is_empty() {
                    return Err(format!("item {}: no room for a contact on strip {net}", i + 1));
                }
                for k in 0..it.cols {
                    for y in &ys {
                        shapes.push(("Cont.drawing", Rect::new(c.x(col + k) - half, *y, c.x(col + k) + half, y + cnt), None));
                    }
                }
                let top = ys.last().unwrap() + cnt + r.m1_cap;
                let m1 = Rect::new(c.x(col) - half, ys[0] - r.m1_cap, c.x(col + it.cols - 1) + half, top);
                shapes.push(("Metal1.drawing", m1, Some(net.clone())));
                last_x = c.x(col + it.cols - 1);
                col += it.cols;
            }
            (None, Some(net)) => {
                let l = um(it.l.ok_or(format!("item {}: gate {net} has no l", i + 1))?);
                gates.push((col, net.clone(), l, it.contact));
                col += 1;
            }
            _ => return Err(format!("item {}: give a strip or a gate", i + 1)),
        }
    }
    shapes.push(("Activ.drawing", Rect::new(first_x - half - r.act_cnt, act_lo, last_x + half + r.act_cnt, act_hi), None));
    let head = cnt + 2 * r.poly_cnt;
    let bar = Rect::centred(0, gate_y, head, head);
    if bar.y0 - act_hi < r.poly_act {
        return Err("the gate contacts' poly comes too near the Activ".into());
    }
    for (k, (gc, net, l, contact)) in gates.iter().enumerate() {
        let x = c.x(*gc);
        // a gate joined to the next one of its net (one strip between) by a bar on the contact track
        let joined_up = gates.get(k + 1).is_some_and(|g| g.1 == *net && g.0 == gc + 2);
        let joined_down = k > 0 && gates[k - 1].1 == *net && gates[k - 1].0 == gc - 2;
        let reach = *contact || joined_up || joined_down;
        let top = if reach { bar.y1 } else { act_hi + r.endcap };
        shapes.push(("GatPoly.drawing", Rect::new(x - l / 2, act_lo - r.endcap, x + l / 2, top), Some(net.clone())));
        if joined_up {
            shapes.push(("GatPoly.drawing", Rect::new(x - head / 2, bar.y0, c.x(gc + 2) + head / 2, bar.y1), Some(net.clone())));
        }
        if *contact {
            shapes.push(("GatPoly.drawing", Rect::centred(x, gate_y, head, head), Some(net.clone())));
            shapes.push(("Cont.drawing", Rect::centred(x, gate_y, cnt, cnt), None));
            shapes.push(("Metal1.drawing", Rect::centred_on_grid(x, gate_y, lw, lh, r.grid), Some(net.clone())));
        }
    }
    for (layer, rect, net) in shapes {
        c.d.add(layer, rect, net.as_deref());
    }
    Ok(())
}

fn draw_resistor(c: &mut Ctx, tech: &Tech, res: &sym::Resistor) -> Result<(), String> {
    if res.device != "rppd" {
        return Err(format!("device {}: only rppd is drawn", res.device));
    }
    let r = &c.r;
    let (w, l) = (um(res.w), um(res.l));
    if w < r.rppd_w {
        return Err(format!("w {} um is below the kit's rppd width", res.w));
    }
    if l % r.grid != 0 || w % r.grid != 0 {
        return Err("w and l must lie on the kit's grid".into());
    }
    let dir = match res.toward.as_str() {
        "east" => 1,
        "west" => -1,
        other => return Err(format!("toward {other}: east or west")),
    };
    let y = um(res.y);
    let half = r.cnt / 2;
    let xn = c.x(res.head);
    let gap = half + r.rppd_sal;
    let xf = xn + dir * (2 * gap + l);
    let (b0, b1) = (xn + dir * gap, xf - dir * gap);
    let body = Rect::new(b0, y - w / 2, b1, y + w / 2);
    let poly = Rect::new(xn - dir * (half + r.poly_cnt), y - w / 2, xf + dir * (half + r.poly_cnt), y + w / 2);
    c.d.add("GatPoly.drawing", poly, None);
    c.d.add("PolyRes.drawing", body, None);
    c.d.add("SalBlock.drawing", body.grow_xy(0, r.sal_over), None);
    c.d.add("pSD.drawing", poly.grow(r.rppd_psd), None);
    c.d.add("EXTBlock.drawing", poly.grow(r.rppd_ext), None);
    // the head on the signal net: its contact as near its access track as the head allows
    let access = c.y(res.access);
    let (lo, hi) = (y - w / 2 + r.poly_cnt + half, y + w / 2 - r.poly_cnt - half);
    let cy = access.clamp(lo, hi);
    c.d.add("Cont.drawing", Rect::centred(xn, cy, r.cnt, r.cnt), None);
    let (pw, ph) = tech.pad(0, 0, true);
    let landing = c.landing(tech);
    let mut m1 = Rect::new(xn - pw / 2, (cy - half - r.m1_cap).min(access - ph / 2), xn + pw / 2, (cy + half + r.m1_cap).max(access + ph / 2));
    if m1.width() * m1.height() < r.m1_area {
        // short of Metal1's area: a whole via landing on the access track
        m1 = m1.union(&Rect::centred_on_grid(xn, access, landing.0, landing.1, r.grid));
    }
    if let Some(why) = c.past_landing(tech, &res.net, &m1) {
        return Err(format!("its head on {}, its contact {} um from access track {}: {why}", res.net, at_um((cy - access).abs()), res.access));
    }
    c.d.add("Metal1.drawing", m1, Some(&res.net));
    if let (None, Some(far)) = (&res.supply, &res.far) {
        // the far head on a routed net: its contact as near its track as the head allows, its
        // Metal1 out to the column nearest the contact, where the router joins it
        let track = res.far_access.ok_or(format!("far {far} has no far_access"))?;
        let yg = c.y(track);
        let cy = yg.clamp(lo, hi);
        let xg = (xf + c.px / 2).div_euclid(c.px) * c.px;
        c.d.add("Cont.drawing", Rect::centred(xf, cy, r.cnt, r.cnt), None);
        let cap = r.cnt + 2 * r.m1_cap;
        let mut m1 = Rect::centred(xf, cy, cap, cap).union(&Rect::centred(xg, yg, pw, ph));
        if m1.width() * m1.height() < r.m1_area {
            m1 = m1.union(&Rect::centred_on_grid(xg, yg, landing.0, landing.1, r.grid));
        }
        if let Some(why) = c.past_landing(tech, far, &m1) {
            return Err(format!("its far head on {far}, its contact {} um from column {} and {} um from far_access track {track}: {why}", at_um((xf - xg).abs()), xg / c.px, at_um((cy - yg).abs())));
        }
        if let Some(o) = near(&c.d, "Metal1", &m1, far, r.m1_s) {
            return Err(format!("its far head's Metal1 on {far} at ({}, {}) um would come within {} um of net {o}", at_um(m1.x0), at_um(m1.y0), at_um(r.m1_s)));
        }
        c.d.add("Metal1.drawing", m1, Some(far));
        return Ok(());
    }
    // the head on the supply: straight into its rail
    let supply = res.supply.as_deref().unwrap_or_default();
    let rail = c.rail(supply).ok_or(format!("supply {supply} has no rail"))?;
    let ry = c.y(rail.track);
    c.d.add("Cont.drawing", Rect::centred(xf, y, r.cnt, r.cnt), None);
    let riser = Rect::new(xf - half - r.m1_cap, (y - half - r.m1_cap).min(ry), xf + half + r.m1_cap, (y + half + r.m1_cap).max(ry));
    c.d.add("Metal1.drawing", riser, Some(supply));
    Ok(())
}

/// Shapes of one layer closer than its spacing are joined over their common span, as one region.
fn merge_gaps(d: &mut Drawing, layers: &[(&str, i64)]) {
    for (layer, space) in layers {
        let rects: Vec<Rect> = d.on(layer).map(|s| s.rect).collect();
        for (i, a) in rects.iter().enumerate() {
            for b in &rects[i + 1..] {
                let dist = a.distance(b);
                if dist <= 0.0 || dist >= *space as f64 {
                    continue;
                }
                let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
                let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
                if x0 < x1 {
                    let (lo, hi) = if a.y1 < b.y0 { (a.y1, b.y0) } else { (b.y1, a.y0) };
                    d.add(layer, Rect::new(x0, lo, x1, hi), None);
                } else if y0 < y1 {
                    let (lo, hi) = if a.x1 < b.x0 { (a.x1, b.x0) } else { (b.x1, a.x0) };
                    d.add(layer, Rect::new(lo, y0, hi, y1), None);
                }
            }
        }
    }
}

fn draw_tie(c: &mut Ctx, tie: &sym::Tie) -> Result<(), String> {
    let r = &c.r;
    let (x0, x1, y) = (um(tie.from), um(tie.to), um(tie.y));
    let act = Rect::new(x0, y - r.cnt / 2 - r.act_cnt, x1, y + r.cnt / 2 + r.act_cnt);
    let xs = contacts(x0 + r.act_cnt, x1 - r.act_cnt, r.cnt, r.cnt_space, r.grid);
    if xs.is_empty() {
        return Err("no room for a contact".into());
    }
    c.d.add("Activ.drawing", act, None);
    for x in &xs {
        c.d.add("Cont.drawing", Rect::new(*x, y - r.cnt / 2, x + r.cnt, y + r.cnt / 2), None);
    }
    match tie.kind.as_str() {
        "substrate" => c.d.add("pSD.drawing", act.grow(r.psd_enc), None),
        "nwell" => {}
        other => return Err(format!("kind {other}: substrate or nwell")),
    }
    let rail = c.rail(&tie.net).ok_or(format!("{} has no rail", tie.net))?;
    let ry = c.y(rail.track);
    let m1 = Rect::new(xs[0] - r.m1_cap, (y - r.cnt / 2).min(ry), xs.last().unwrap() + r.cnt + r.m1_cap, (y + r.cnt / 2).max(ry));
    c.d.add("Metal1.drawing", m1, Some(&tie.net));
    Ok(())
}

fn draw_strap(c: &mut Ctx, tech: &Tech, strap: &sym::Strap) -> Result<(), String> {
    let m = router::tech::METALS.iter().position(|n| *n == strap.layer).ok_or(format!("layer {}", strap.layer))?;
    let rail = c.rail(&strap.net).ok_or(format!("{} has no rail", strap.net))?;
    let rm = router::tech::METALS.iter().position(|n| *n == rail.layer).ok_or(format!("layer {}", rail.layer))?;
    if m != rm + 1 {
        return Err(format!("a strap on {} meets a rail on {} through one via only", strap.layer, rail.layer));
    }
    let x = c.x(strap.col);
    let w = tech.metals[m].width;
    let rect = Rect::new(x - w / 2, 0, x + w / 2, c.h);
    c.d.add(&format!("{}.drawing", strap.layer), rect, Some(&strap.net));
    c.d.add(&format!("{}.pin", strap.layer), rect, Some(&strap.net));
    c.d.labels.push(Label { layer: format!("{}.text", strap.layer), text: strap.net.clone(), x, y: c.h / 2 });
    c.d.pins.push((strap.net.clone(), strap.layer.clone(), rect));
    let y = c.y(strap.at);
    let v = &tech.vias[rm];
    c.d.add(&format!("{}.drawing", router::tech::VIAS[rm]), Rect::centred(x, y, v.size, v.size), Some(&strap.net));
    let (pw, ph) = tech.pad(rm, rm, true);
    c.d.add(&format!("{}.drawing", rail.layer), Rect::centred(x, y, pw, ph), Some(&strap.net));
    // the strap's pad has its endcaps across the strap, so that on an edge rail it stays within
    // the rail's half width (the template's outline)
    let (pw, ph) = tech.pad(m, rm, true);
    c.d.add(&format!("{}.drawing", strap.layer), Rect::centred(x, y, pw, ph), Some(&strap.net));
    Ok(())
}

/// A signal pin: a pair leg's or a single net's Metal2 on its pin column, and the tracks above
/// where it takes a via.
struct Pin {
    net: String,
    col: i64,
    rows: (i64, i64),
    access: Vec<i64>,
    /// the table ("pair" or "pin") and index of its entry in the symbolic cell, and its item name
    owner: (&'static str, usize),
    item: String,
}

/// A single pin's metal on its column from track `rows.0` to `rows.1`, as the router draws a wire;
/// refused when it would come too near another net's metal on the pin layer.
fn draw_pin_metal(c: &mut Ctx, tech: &Tech, net: &str, col: i64, rows: (i64, i64)) -> Result<(), String> {
    let layer = c.t.pins.layer.clone();
    let m = router::tech::METALS.iter().position(|n| *n == layer).ok_or(format!("the template's pin layer {layer} is not a routing metal"))?;
    let (w, x) = (tech.metals[m].width, c.x(col));
    let rect = Rect::new(x - w / 2, c.y(rows.0) - w / 2, x + w / 2, c.y(rows.1) + w / 2);
    if let Some(o) = near(&c.d, &layer, &rect, net, tech.metals[m].space) {
        return Err(format!("pin {net} on column {col} would come within {:.3} um of net {o} on {layer}", tech.metals[m].space as f64 / 1e3));
    }
    c.d.add(&format!("{layer}.drawing"), rect, Some(net));
    Ok(())
}

/// Each pin is the leg's metal on its column, grown to hold a via landing at every access track
/// (architecture, section 4a). A pin that would come too near another net's metal, or an access
/// landing on the layer above that would, is refused with its index in `pins`.
fn draw_pins(c: &mut Ctx, tech: &Tech, pins: &[Pin]) -> Result<(), (usize, String)> {
    let layer = c.t.pins.layer.clone();
    let m = router::tech::METALS.iter().position(|n| *n == layer).ok_or((0, format!("the template's pin layer {layer} is not a routing metal")))?;
    let (above, via) = (m + 1, m);
    let up = router::tech::METALS.get(above).ok_or((0, format!("no routing metal above the pin layer {layer}")))?;
    for (k, pin) in pins.iter().enumerate() {
        let fail = |msg: String| (k, msg);
        let x = c.x(pin.col);
        let (y0, y1) = (c.y(pin.rows.0), c.y(pin.rows.1));
        let probe = Rect::new(x - 1, y0, x + 1, y1);
        let drawn = |d: &Drawing| {
            d.on(&format!("{layer}.drawing"))
                .filter(|s| s.net.as_deref() == Some(pin.net.as_str()) && s.rect.touches(&probe) && s.rect.x0 <= x && x <= s.rect.x1)
                .fold(None::<Rect>, |acc, s| Some(acc.map_or(s.rect, |a| a.union(&s.rect))))
        };
        let leg = drawn(&c.d).unwrap_or_else(|| Rect::new(x - tech.metals[m].width / 2, y0, x + tech.metals[m].width / 2, y1));
        let (pw, ph) = tech.pad(m, via, tech.pad_along_x(m));
        let (lw, lh) = tech.pad(above, via, tech.pad_along_x(above));
        let mut grown = leg;
        for &r in &pin.access {
            let y = c.y(r);
            grown = grown.union(&Rect::centred(x, y, pw, ph));
            let landing = Rect::centred(x, y, lw, lh);
            if let Some(o) = near(&c.d, up, &landing, &pin.net, tech.metals[above].space) {
                return Err(fail(format!("access track {r}: a via landing on {up} at ({:.3}, {:.3}) um would come within {:.3} um of net {o}", x as f64 / 1e3, y as f64 / 1e3, tech.metals[above].space as f64 / 1e3)));
            }
        }
        // the pin keeps the leg's width; only its length grows
        let grown = Rect::new(leg.x0, grown.y0, leg.x1, grown.y1);
        if grown != leg {
            if let Some(o) = near(&c.d, &layer, &grown, &pin.net, tech.metals[m].space) {
                return Err(fail(format!("pin {} grown to its access tracks would come within {:.3} um of net {o} on {layer}", pin.net, tech.metals[m].space as f64 / 1e3)));
            }
            c.d.add(&format!("{layer}.drawing"), grown, Some(&pin.net));
        }
        c.d.add(&format!("{layer}.pin"), grown, Some(&pin.net));
        c.d.labels.push(Label { layer: format!("{layer}.text"), text: pin.net.clone(), x, y: (grown.y0 + grown.y1) / 2 });
        c.d.pins.push((pin.net.clone(), layer.clone(), grown));
    }
    Ok(())
}

/// The first other net (or unnamed metal) on `metal` closer than `space` to `r`.
fn near(d: &Drawing, metal: &str, r: &Rect, net: &str, space: i64) -> Option<String> {
    d.on(&format!("{metal}.drawing"))
        .filter(|s| s.net.as_deref() != Some(net))
        .find(|s| s.rect.distance(r) < space as f64)
        .map(|s| s.net.clone().unwrap_or_else(|| "(no net)".into()))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// cml_tap's frame: 1.44 x 4.20 um, 0.26 um rails, NWell up to the top edge.
    fn outline() -> Outline {
        Outline { width: 1440, height: 4200, bottom: ("VSS".into(), 130), top: ("VDD".into(), 130), nwell_top: 4200 }
    }

    #[test]
    fn a_shape_ending_on_a_side_passes_and_5_nm_past_fails() {
        let o = outline();
        assert!(o.past("Activ.drawing", &Rect::new(0, 500, 300, 800), None).is_none());
        assert!(o.past("Activ.drawing", &Rect::new(-5, 500, 300, 800), None).unwrap().contains("left side"));
        assert!(o.past("Activ.drawing", &Rect::new(1000, 500, 1440, 800), None).is_none());
        assert!(o.past("Activ.drawing", &Rect::new(1000, 500, 1445, 800), None).unwrap().contains("right side"));
        // a rail's own net does not excuse crossing a side
        assert!(o.past("Metal1.drawing", &Rect::new(-5, -130, 1440, 130), Some("VSS")).is_some());
    }

    #[test]
    fn a_landing_within_the_rails_half_width_passes_and_5_nm_past_fails() {
        let o = outline();
        assert!(o.past("Metal2.drawing", &Rect::new(300, -130, 600, 100), Some("VSS")).is_none());
        assert!(o.past("Metal2.drawing", &Rect::new(300, -135, 600, 100), Some("VSS")).is_some());
        assert!(o.past("Metal2.drawing", &Rect::new(300, 4100, 600, 4330), Some("VDD")).is_none());
        assert!(o.past("Metal2.drawing", &Rect::new(300, 4100, 600, 4335), Some("VDD")).is_some());
    }

    #[test]
    fn only_the_edges_rail_and_routing_layers_may_cross() {
        let o = outline();
        // the other rail's net, a signal net, no net, or a non-routing layer
        assert!(o.past("Metal2.drawing", &Rect::new(300, -100, 600, 100), Some("VDD")).is_some());
        assert!(o.past("Metal2.drawing", &Rect::new(300, -100, 600, 100), Some("A")).is_some());
        assert!(o.past("Metal2.drawing", &Rect::new(300, -100, 600, 100), None).is_some());
        assert!(o.past("pSD.drawing", &Rect::new(300, -5, 600, 100), Some("VSS")).is_some());
        assert!(o.past("Via1.drawing", &Rect::new(300, -95, 490, 95), Some("VSS")).is_none());
    }

    #[test]
    fn nwell_up_to_its_line_passes_and_5_nm_past_fails() {
        let o = outline();
        assert!(o.past("NWell.drawing", &Rect::new(0, 2310, 1440, 4200), None).is_none());
        assert!(o.past("NWell.drawing", &Rect::new(0, 2310, 1440, 4205), None).unwrap().contains("NWell's line"));
        assert!(o.past("NWell.drawing", &Rect::new(0, -5, 1440, 4200), None).is_some());
    }

    #[test]
    fn one_landing_either_way_round_fits_and_5_nm_more_does_not() {
        let landing = (290, 315);
        assert!(fits_landing(&Rect::new(815, 1940, 1105, 2255), landing));
        assert!(fits_landing(&Rect::new(0, 0, 315, 290), landing));
        assert!(!fits_landing(&Rect::new(815, 1940, 1105, 2260), landing));
        assert!(!fits_landing(&Rect::new(810, 1940, 1105, 2255), landing));
        // a Metal1 wire 0.16 um wide is narrow enough, and too long at 0.32 um
        assert!(!fits_landing(&Rect::new(0, 0, 160, 320), landing));
    }

    #[test]
    fn an_access_landing_at_the_spacing_passes_and_5_nm_nearer_fails() {
        let mut d = Drawing { name: "t".into(), width: 4800, height: 4200, ..Default::default() };
        d.add("Metal3.drawing", Rect::new(0, 3260, 4800, 3460), Some("VDET"));
        d.add("Metal3.drawing", Rect::new(0, 2000, 4800, 2200), Some("Y"));
        // a landing 0.210 um below VDET, then 0.205 um
        assert_eq!(near(&d, "Metal3", &Rect::new(1000, 2850, 1290, 3050), "Y", 210), None);
        assert_eq!(near(&d, "Metal3", &Rect::new(1000, 2855, 1290, 3055), "Y", 210), Some("VDET".into()));
        // the pin's own net is no obstacle, unnamed metal is
        assert_eq!(near(&d, "Metal3", &Rect::new(1000, 2200, 1290, 2400), "Y", 210), None);
        d.add("Metal3.drawing", Rect::new(1400, 2200, 1600, 2400), None);
        assert_eq!(near(&d, "Metal3", &Rect::new(1000, 2200, 1290, 2400), "Y", 210), Some("(no net)".into()));
    }
}
