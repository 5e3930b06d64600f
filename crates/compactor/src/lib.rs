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
    poly_s: i64,    // Gat_b
    endcap: i64,    // Gat_c: GatPoly past Activ
    m1_s: i64,
    m1_cap: i64,    // M1_c1: Metal1 endcap over Cont
    m1_area: i64,
    psd_enc: i64,   // pSD_c
    psd_gate: i64,  // pSD_i: pSD enclosure of a PFET gate
    nw_enc_p: i64,  // NW_c: NWell enclosure of P+ Activ
    m1_w: i64,      // M1_a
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
            poly_s: kit.nm("Gat_b")?,
            poly_act: kit.nm("Gat_d")?,
            endcap: kit.nm("Gat_c")?,
            m1_s: kit.nm("M1_b")?,
            m1_cap: kit.nm("M1_c1")?,
            m1_area: (kit.rule("M1_d")? * 1e6).round() as i64,
            psd_enc: kit.nm("pSD_c")?,
            psd_gate: kit.nm("pSD_i")?,
            nw_enc_p: kit.nm("NW_c")?,
            m1_w: kit.nm("M1_a")?,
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
    /// The rail on a cell edge: track 0 (bottom) or the top track.
    fn edge_rail(&self, track: i64) -> Option<&'a sym::Rail> {
        self.t.rail.iter().find(|r| r.track == track)
    }
    /// Where a run of `device` lies in y. sg13_lv_nmos: Activ from above the bottom rail up to
    /// below its gate contacts on the VBN rail's track. sg13_lv_pmos: in the NWell, Activ from
    /// below the top rail (inside the NWell, and its pSD inside the top edge by half pSD's spacing,
    /// so that a flipped row's pSD never meets it at a narrow gap) down to above its gate contacts.
    /// Those sit as low as their poly heads and Metal1 landings stay clear of the sg13_lv_nmos ones
    /// (Gat_b, M1_b), so that any run of either kind may lie over any other; their landings cover
    /// the first track above the NWell's lower edge, where the router reaches them.
    fn band(&self, tech: &Tech, device: &str) -> Result<Band, String> {
        let r = &self.r;
        let (lw, lh) = self.landing(tech);
        let head = r.cnt + 2 * r.poly_cnt;
        let half = |rail: Option<&sym::Rail>| rail.map(|x| um(x.width_um) / 2).unwrap_or(0);
        let down = |v: i64| v.div_euclid(r.grid) * r.grid;
        let n_gate_y = self.y(self.gate_row());
        match device {
            sym::NMOS => {
                let cnt_lo = half(self.edge_rail(0)) + r.m1_s + r.m1_cap;
                let far = n_gate_y - r.cnt / 2 - r.cnt_poly_act;
                let cnt_hi = n_gate_y - lh / 2 - r.m1_s - r.m1_cap;
                // a Metal1 wire or via pad on the track above the rail passes under a strip that starts above it
                let pass = self.y(1) + tech.pad(0, 0, true).1 / 2 + r.m1_s + r.m1_cap;
                Ok(Band { pmos: false, rail_edge: cnt_lo - r.act_cnt, far, cnt: (cnt_lo, cnt_hi.min(far - r.act_cnt)), gate_y: n_gate_y, pass })
            }
            sym::PMOS => {
                let top = self.t.cell.height_tracks;
                let (nw_lo, nw_hi) = (um(self.t.well.nwell_bottom_um), um(self.t.well.nwell_top_um));
                let track = (nw_lo + self.py - 1).div_euclid(self.py);
                let n_landing = Rect::centred_on_grid(0, n_gate_y, lw, lh, r.grid);
                let gate_y = rules::geom::up(self.y(track).max(n_gate_y + head / 2 + r.poly_s + head / 2).max(n_landing.y1 + r.m1_s + lh / 2), r.grid);
                let landing = Rect::centred_on_grid(0, gate_y, lw, lh, r.grid);
                if landing.y0 > self.y(track) {
                    return Err(format!("the sg13_lv_pmos gate contacts, at y = {} um to clear the sg13_lv_nmos ones, leave track {track} and reach no track", at_um(gate_y)));
                }
                let cnt_hi = self.h - half(self.edge_rail(top)) - r.m1_s - r.m1_cap;
                let implant = r.psd_enc.max(r.psd_gate);
                let rail_edge = down((cnt_hi + r.act_cnt).min(nw_hi - r.nw_enc_p).min(self.h - r.psd_s / 2 - implant));
                let far = rules::geom::up((gate_y + r.cnt / 2 + r.cnt_poly_act).max(nw_lo + r.nw_enc_p), r.grid);
                let cnt_lo = landing.y1 + r.m1_s + r.m1_cap;
                let pass = self.y(top - 1) - tech.pad(0, 0, true).1 / 2 - r.m1_s - r.m1_cap;
                Ok(Band { pmos: true, rail_edge, far, cnt: (cnt_lo.max(far + r.act_cnt), cnt_hi.min(rail_edge - r.act_cnt)), gate_y, pass })
            }
            other => Err(format!("device {other} is not drawn by this compactor ({} or {} only)", sym::NMOS, sym::PMOS)),
        }
    }
    fn gate_row(&self) -> i64 {
        self.t.gate_row()
    }
    /// Whether `net` touches Metal1 only in via landings (the template's `landings_only`: VBN).
    fn landings_only(&self, net: &str) -> bool {
        self.rail(net).is_some_and(|r| r.landings_only)
    }
    /// Why Metal1 `m1` of `net` breaks its net's landings-only rule, if it does.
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

/// A MOS band in y (nm): the Activ's edge on its rail's side, how far its other edge may reach
/// toward the gate contacts, the strip contacts' bounds, the gate contacts' centre line, and the
/// bound a `pass_under` strip's contacts keep from the track next to the rail.
struct Band {
    pmos: bool,
    rail_edge: i64,
    far: i64,
    cnt: (i64, i64),
    gate_y: i64,
    pass: i64,
}

impl Band {
    /// The Activ of fingers `w` wide, (low, high) in y.
    fn activ(&self, w: i64) -> Option<(i64, i64)> {
        if self.pmos {
            (self.rail_edge - w >= self.far).then_some((self.rail_edge - w, self.rail_edge))
        } else {
            (self.rail_edge + w <= self.far).then_some((self.rail_edge, self.rail_edge + w))
        }
    }
    fn room(&self) -> i64 {
        (self.far - self.rail_edge).abs()
    }
}

/// Where the drawing may reach (the template's outline): inside the box,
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
    draw_rails(&mut c, &tech, &s.ends);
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
            "cross" => {
                let (d, t) = (p.drains.clone().unwrap_or_default(), p.turn.unwrap_or_default());
                Pair::cross(&format!("{}/{}", p.p, p.n), (&p.p, &p.n), (&d[0], &d[1]), (p.to[0], p.to[1]), p.pin, p.pin_rows[0], p.row, (t[0], t[1]), c.gate_row())
            }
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
    // the pins' access landings stay clear of the single nets
    let layer_above = router::tech::METALS.iter().position(|n| *n == template.pins.layer).map(|m| m + 1);
    if let Some(above) = layer_above.filter(|m| *m < router::tech::METALS.len()) {
        let (lw, lh) = tech.pad(above, above - 1, tech.pad_along_x(above));
        for pin in &pins {
            for &r in &pin.access {
                router.keepout.push((above, Rect::centred(c.x(pin.col), c.y(r), lw, lh), pin.net.clone()));
            }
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

/// The template's rails, edge to edge; a rail the cell ends stops its layer's spacing short of the
/// right edge, so that it meets the next cell's rail at no less than that spacing.
fn draw_rails(c: &mut Ctx, tech: &Tech, ends: &[String]) {
    for rail in c.t.rail.clone() {
        let y = c.y(rail.track);
        let space = tech.metals.iter().find(|m| m.name == rail.layer).map_or(0, |m| m.space);
        let w = if ends.contains(&rail.net) { c.d.width - space } else { c.d.width };
        let rect = Rect::new(0, y - um(rail.width_um) / 2, w, y - um(rail.width_um) / 2 + um(rail.width_um));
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
    let band = c.band(tech, &run.device)?;
    let side = if band.pmos { "between the top rail and its gate contacts" } else { "below the gate contacts" };
    let w = um(run.w);
    let (act_lo, act_hi) = band.activ(w).ok_or_else(|| format!("w {} um does not fit the {} band {side} ({} um at most)", run.w, run.device, band.room() as f64 / 1000.0))?;
    let r = &c.r;
    let (cnt, half) = (r.cnt, r.cnt / 2);
    // a finger too narrow to hold a contact gets an ear of Activ at each contacted strip, on the
    // side away from its rail, as the kit's nmos and pmos PCells draw one (kept Gat_d from the gates)
    let ear = cnt + 2 * r.act_cnt;
    let narrow = w < ear;
    let (held_lo, held_hi) = match (narrow, band.pmos) {
        (false, _) => (act_lo, act_hi),
        (true, false) => (act_lo, act_lo + ear),
        (true, true) => (act_hi - ear, act_hi),
    };
    let gate_y = band.gate_y;
    let (lw, lh) = c.landing(tech);
    let mut col = run.first;
    let mut gates: Vec<(i64, String, i64, bool)> = Vec::new();
    let mut strips: Vec<(i64, i64)> = Vec::new();
    let mut shapes: Vec<(&str, Rect, Option<String>)> = Vec::new();
    let first_x = c.x(run.first);
    let mut last_x = first_x;
    for (i, it) in run.items.iter().enumerate() {
        match (&it.strip, &it.gate) {
            (Some(_), None) if it.bare => {
                last_x = c.x(col + it.cols - 1);
                col += it.cols;
            }
            (Some(net), None) => {
                let (mut lo, mut hi) = (band.cnt.0.max(held_lo + r.act_cnt), band.cnt.1.min(held_hi - r.act_cnt));
                if it.pass_under && band.pmos {
                    hi = hi.min(band.pass);
                } else if it.pass_under {
                    lo = lo.max(band.pass);
                }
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
                let mut m1 = Rect::new(c.x(col) - half, ys[0] - r.m1_cap, c.x(col + it.cols - 1) + half, top);
                // a strip holds Metal1's area on its own, and covers a track, where the router
                // reaches it: short of either, it grows toward its gate contacts, clear of their landings
                let grow = |m: Rect, to: i64| if band.pmos { Rect::new(m.x0, to.min(m.y0), m.x1, m.y1) } else { Rect::new(m.x0, m.y0, m.x1, to.max(m.y1)) };
                let need = rules::geom::up((r.m1_area + m1.width() - 1) / m1.width(), r.grid);
                if m1.height() < need {
                    m1 = grow(m1, if band.pmos { m1.y1 - need } else { m1.y0 + need });
                }
                if m1.y0.div_euclid(c.py) == m1.y1.div_euclid(c.py) && m1.y0.rem_euclid(c.py) != 0 {
                    m1 = grow(m1, if band.pmos { c.y(m1.y0.div_euclid(c.py)) - r.m1_w / 2 } else { c.y(m1.y1.div_euclid(c.py) + 1) + r.m1_w / 2 });
                }
                let landing = Rect::centred_on_grid(0, gate_y, lw, lh, r.grid);
                if (if band.pmos { m1.y0 - landing.y1 } else { landing.y0 - m1.y1 }) < r.m1_s {
                    return Err(format!("item {}: strip {net}'s Metal1 cannot reach Metal1's area and a track clear of the gate contacts", i + 1));
                }
                shapes.push(("Metal1.drawing", m1, Some(net.clone())));
                strips.push((col, col + it.cols - 1));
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
    let act = Rect::new(first_x - half - r.act_cnt, act_lo, last_x + half + r.act_cnt, act_hi);
    shapes.push(("Activ.drawing", act, None));
    if narrow {
        for &(a, b) in &strips {
            shapes.push(("Activ.drawing", Rect::new(c.x(a) - half - r.act_cnt, held_lo, c.x(b) + half + r.act_cnt, held_hi), None));
        }
        for (gc, net, l, _) in &gates {
            let beside = strips.iter().any(|&(a, b)| b + 1 == *gc || a == gc + 1);
            if beside && c.px - l / 2 - half - r.act_cnt < r.poly_act {
                return Err(format!("gate {net} at column {gc}: l {} um leaves its poly within Gat_d of the contact ear of a {} um finger", at_um(*l), at_um(w)));
            }
        }
    }
    let head = cnt + 2 * r.poly_cnt;
    let bar = Rect::centred(0, gate_y, head, head);
    if (if band.pmos { held_lo - bar.y1 } else { bar.y0 - held_hi }) < r.poly_act {
        return Err("the gate contacts' poly comes too near the Activ".into());
    }
    let mut channels: Option<Rect> = None;
    for (k, (gc, net, l, contact)) in gates.iter().enumerate() {
        let x = c.x(*gc);
        // a gate joined to the next one of its net (one strip between) by a bar on the contact track
        let joined_up = gates.get(k + 1).is_some_and(|g| g.1 == *net && g.0 == gc + 2);
        let joined_down = k > 0 && gates[k - 1].1 == *net && gates[k - 1].0 == gc - 2;
        let reach = *contact || joined_up || joined_down;
        let (mut y0, mut y1) = (act_lo - r.endcap, act_hi + r.endcap);
        if reach && band.pmos {
            y0 = bar.y0;
        } else if reach {
            y1 = bar.y1;
        }
        shapes.push(("GatPoly.drawing", Rect::new(x - l / 2, y0, x + l / 2, y1), Some(net.clone())));
        let channel = Rect::new(x - l / 2, act_lo, x + l / 2, act_hi);
        channels = Some(channels.map_or(channel, |u| u.union(&channel)));
        if joined_up {
            shapes.push(("GatPoly.drawing", Rect::new(x - head / 2, bar.y0, c.x(gc + 2) + head / 2, bar.y1), Some(net.clone())));
        }
        if *contact {
            shapes.push(("GatPoly.drawing", Rect::centred(x, gate_y, head, head), Some(net.clone())));
            shapes.push(("Cont.drawing", Rect::centred(x, gate_y, cnt, cnt), None));
            shapes.push(("Metal1.drawing", Rect::centred_on_grid(x, gate_y, lw, lh, r.grid), Some(net.clone())));
        }
    }
    // P+ Activ: pSD around the Activ (pSD_c) and the gates (pSD_i), kept half pSD's spacing inside
    // the sides, so that an abutted cell's pSD never meets it at a narrow gap
    if band.pmos {
        let held = Rect::new(act.x0, held_lo.min(act_lo), act.x1, held_hi.max(act_hi));
        let mut psd = held.grow(r.psd_enc);
        if let Some(ch) = channels {
            psd = psd.union(&ch.grow(r.psd_gate));
        }
        if psd.x0 < r.psd_s / 2 || psd.x1 > c.d.width - r.psd_s / 2 {
            return Err(format!(
                "its pSD spans x = {} to {} um, within {} um (half pSD's spacing, pSD_b) of the cell's side at 0 or {} um",
                at_um(psd.x0),
                at_um(psd.x1),
                at_um(r.psd_s / 2),
                at_um(c.d.width)
            ));
        }
        shapes.push(("pSD.drawing", psd, None));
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
/// so that a block router reaches it. A pin that would come too near another net's metal, or an access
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

    /// A 4.80 um cell of the project's template, with the kit's rules and routing layers.
    fn with_ctx(test: impl FnOnce(&mut Ctx, &Tech)) {
        let kit = Kit::from_env().unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let t = sym::read_template(&root.join("tech/template.toml")).unwrap();
        let tech = Tech::new(&kit, 480, 420, &t.grid.horizontal).unwrap();
        let mut c = Ctx { r: R::read(&kit).unwrap(), t: &t, px: 480, py: 420, h: 4200, d: Drawing { name: "t".into(), width: 4800, height: 4200, ..Default::default() } };
        test(&mut c, &tech);
    }

    #[test]
    fn the_pmos_gate_contacts_clear_the_nmos_ones_and_the_band_holds_093_um() {
        with_ctx(|c, tech| {
            let (n, p) = (c.band(tech, sym::NMOS).unwrap(), c.band(tech, sym::PMOS).unwrap());
            assert_eq!((n.rail_edge, n.far, n.gate_y), (290, 1880, 2100));
            assert_eq!((p.rail_edge, p.far, p.gate_y), (3745, 2815, 2595));
            let (lw, lh) = c.landing(tech);
            let (nl, pl) = (Rect::centred_on_grid(0, n.gate_y, lw, lh, 5), Rect::centred_on_grid(0, p.gate_y, lw, lh, 5));
            assert!(pl.y0 - nl.y1 >= c.r.m1_s && pl.y0 <= 6 * 420, "{nl:?} {pl:?}");
            let head = c.r.cnt + 2 * c.r.poly_cnt;
            assert!(p.gate_y - n.gate_y - head >= c.r.poly_s);
            assert!(p.activ(930).is_some() && p.activ(935).is_none());
            assert!(c.band(tech, "sg13_lv_nfet").is_err());
        });
    }

    #[test]
    fn a_narrow_pmos_finger_gets_contact_ears_and_its_psd() {
        with_ctx(|c, tech| {
            let it = |strip: Option<&str>, gate: Option<&str>| sym::Item { strip: strip.map(Into::into), cols: 1, pass_under: false, bare: false, gate: gate.map(Into::into), l: gate.map(|_| 0.5), device: gate.map(|_| "MP".into()), contact: gate.is_some() };
            let run = sym::Run { device: sym::PMOS.into(), w: 0.15, first: 2, items: vec![it(Some("VTEST"), None), it(None, Some("VSS")), it(Some("VDET"), None)] };
            draw_run(c, tech, &run).unwrap();
            let activ: Vec<Rect> = c.d.on("Activ.drawing").map(|s| s.rect).collect();
            // the channel, then an ear 0.30 um tall at each strip, both up to the band's top
            assert_eq!((activ[0].y0, activ[0].y1), (3595, 3745));
            assert_eq!(activ.len(), 3);
            assert!(activ[1..].iter().all(|e| (e.y0, e.y1) == (3445, 3745)));
            let psd = c.d.on("pSD.drawing").next().unwrap().rect;
            assert_eq!(psd.y1, 3745 + c.r.psd_gate);
            assert!(psd.y1 <= 4200 - c.r.psd_s / 2);
            // every strip's Metal1 holds Metal1's area and covers a track
            for m in c.d.on("Metal1.drawing").filter(|s| s.net.as_deref() != Some("VSS")) {
                assert!(m.rect.width() * m.rect.height() >= c.r.m1_area, "{:?}", m.rect);
                assert!((m.rect.y0..=m.rect.y1).any(|y| y % 420 == 0), "{:?}", m.rect);
            }
        });
    }

    #[test]
    fn an_ended_rail_stops_metal3s_spacing_short_of_the_right_edge() {
        with_ctx(|c, tech| {
            draw_rails(c, tech, &["VDET".into()]);
            let vdet = c.d.on("Metal3.drawing").find(|s| s.net.as_deref() == Some("VDET")).unwrap().rect;
            let vbn = c.d.on("Metal3.drawing").find(|s| s.net.as_deref() == Some("VBN")).unwrap().rect;
            assert_eq!((vdet.x0, vdet.x1), (0, 4800 - tech.metals[2].space));
            assert_eq!((vbn.x0, vbn.x1), (0, 4800));
        });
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
