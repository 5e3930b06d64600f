//! Places a symbolic cell's devices on the template grid and draws them as the kit's device
//! recognition expects: sg13_lv_nmos from Activ and GatPoly, rppd from GatPoly under pSD,
//! SalBlock, PolyRes and EXTBlock; then rails, well, ties, straps; then hands the nets to the
//! router and draws the pins. Every size comes from the kit's rule table or the template.

pub mod sym;

use router::pair::{Pair, PairReport};
use router::{Router, Tech};
use rules::geom::{um, up, Drawing, Label, Rect};
use rules::{Kit, KitError};
use std::collections::BTreeSet;
use std::path::Path;
use sym::{InputError, Sym, Template};

#[derive(Debug)]
pub enum Error {
    Input(InputError),
    Kit(KitError),
    Route(String),
}

impl std::fmt::Display for Error {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Error::Input(e) => write!(f, "{e}"),
            Error::Kit(e) => write!(f, "{e}"),
            Error::Route(e) => write!(f, "{e}"),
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
}

fn err(path: &Path, text: &str, item: &str, message: String) -> Error {
    let needle = item.split(' ').last().unwrap_or(item);
    Error::Input(InputError { file: path.into(), line: sym::line_of(text, needle), item: item.into(), message })
}

/// Builds one cell from its symbolic file.
pub fn build(kit: &Kit, template: &Template, path: &Path) -> Result<Built, Error> {
    let (s, text) = sym::read_sym(path)?;
    let r = R::read(kit)?;
    let px = um(template.grid.v_track_um);
    let py = um(template.grid.h_track_um);
    let h = template.cell.height_tracks * py;
    let step = um(template.cell.width_step_um);
    let width = um(s.width_um);
    if width <= 0 || width % step != 0 {
        return Err(err(path, &text, "width_um", format!("{} um is not a whole number of {} um steps", s.width_um, template.cell.width_step_um)));
    }
    check_nets(&s, template, path, &text)?;
    let tech = Tech::new(kit, px, py, &template.grid.horizontal)?;
    let mut c = Ctx { r, t: template, px, py, h, d: Drawing { name: s.cell.clone(), width, height: h, ..Default::default() } };

    c.d.add(&template.cell.outline, Rect::new(0, 0, width, h), None);
    draw_rails(&mut c);
    let nwell = um(template.well.nwell_bottom_um);
    c.d.add("NWell.drawing", Rect::new(0, nwell, width, h), None);
    for run in &s.run {
        draw_run(&mut c, &tech, run).map_err(|m| err(path, &text, "run", m))?;
    }
    for res in &s.resistor {
        draw_resistor(&mut c, &tech, res).map_err(|m| err(path, &text, &format!("resistor {}", res.name), m))?;
    }
    merge_gaps(&mut c.d, &[("SalBlock.drawing", c.r.sal_s), ("pSD.drawing", c.r.psd_s), ("EXTBlock.drawing", c.r.ext_s)]);
    for tie in &s.tie {
        draw_tie(&mut c, tie).map_err(|m| err(path, &text, &format!("tie {}", tie.net), m))?;
    }
    for strap in &s.strap {
        draw_strap(&mut c, &tech, strap).map_err(|m| err(path, &text, &format!("strap {}", strap.net), m))?;
    }

    // The router joins what the devices left apart: pairs first, then single nets.
    let mut router = Router::new(&tech, &c.d, 2);
    let mut reports = Vec::new();
    let mut pins = Vec::new();
    for p in &s.pair {
        let pair = match p.kind.as_str() {
            "fan" => Pair::fan(&format!("{}/{}", p.p, p.n), (&p.p, &p.n), p.pin, p.pin_rows[0], p.row, p.to[0], p.to[1]),
            "twist" => Pair::twist(&format!("{}/{}", p.p, p.n), (&p.p, &p.n), p.to[0], p.to[1], p.pin_rows[0], p.row, p.pin, p.pin_rows[1]),
            other => return Err(err(path, &text, &format!("pair {}", p.p), format!("kind {other}: fan or twist"))),
        };
        reports.push(pair.draw(&mut router).map_err(|e| err(path, &text, &format!("pair {}", p.p), e.to_string()))?);
        for (leg, col) in [(&pair.p, p.pin), (&pair.n, p.pin + 1)] {
            let rows: Vec<i64> = leg.path.iter().filter(|n| n.m == 1 && n.c == col).map(|n| n.r).collect();
            pins.push((leg.net.clone(), col, *rows.iter().min().unwrap(), *rows.iter().max().unwrap()));
        }
    }
    for net in &s.route {
        router.route(net).map_err(|e| err(path, &text, &format!("route {net}"), e.to_string()))?;
    }
    router.meet_areas().map_err(|e| Error::Route(format!("{}: {e}", path.display())))?;
    for (layer, rect, net) in router.into_shapes(&c.d) {
        c.d.add(&layer, rect, Some(&net));
    }
    draw_pins(&mut c, &tech, &pins);
    Ok(Built { drawing: c.d, pairs: reports, ports: s.ports.clone(), outputs: s.outputs.clone(), site: template.cell.site.clone() })
}

fn check_nets(s: &Sym, t: &Template, path: &Path, text: &str) -> Result<(), Error> {
    let mut known: BTreeSet<String> = t.rail.iter().map(|r| r.net.clone()).collect();
    for run in &s.run {
        for it in &run.items {
            known.extend(it.strip.iter().cloned());
            known.extend(it.gate.iter().cloned());
        }
    }
    for res in &s.resistor {
        known.insert(res.net.clone());
        known.insert(res.supply.clone());
    }
    for p in &s.pair {
        if p.p.is_empty() || p.n.is_empty() || p.p == p.n {
            return Err(err(path, text, &format!("pair {}", if p.p.is_empty() { &p.n } else { &p.p }), "a pair needs two legs on two nets".into()));
        }
        for leg in [&p.p, &p.n] {
            if !known.contains(leg) {
                return Err(err(path, text, &format!("pair {leg}"), format!("unknown net {leg}: no device or rail has it")));
            }
        }
    }
    for net in s.route.iter().chain(s.tie.iter().map(|t| &t.net)).chain(s.strap.iter().map(|t| &t.net)) {
        if !known.contains(net) {
            return Err(err(path, text, &format!("net {net}"), format!("unknown net {net}: no device or rail has it")));
        }
    }
    for port in &s.ports {
        if !known.contains(port) {
            return Err(err(path, text, &format!("port {port}"), format!("unknown net {port}: no device or rail has it")));
        }
    }
    Ok(())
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
    if poly.x0 < 0 || poly.x1 > c.d.width {
        return Err("the resistor runs past the cell's side".into());
    }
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
    let mut m1 = Rect::new(xn - pw / 2, (cy - half - r.m1_cap).min(access - ph / 2), xn + pw / 2, (cy + half + r.m1_cap).max(access + ph / 2));
    if m1.width() * m1.height() < r.m1_area {
        let need = up((r.m1_area + m1.width() - 1) / m1.width(), r.grid);
        let grow = up((need - m1.height() + 1) / 2, r.grid);
        m1 = m1.grow_xy(0, grow);
    }
    c.d.add("Metal1.drawing", m1, Some(&res.net));
    // the head on the supply: straight into its rail
    let rail = c.rail(&res.supply).ok_or(format!("supply {} has no rail", res.supply))?;
    let ry = c.y(rail.track);
    c.d.add("Cont.drawing", Rect::centred(xf, y, r.cnt, r.cnt), None);
    let riser = Rect::new(xf - half - r.m1_cap, (y - half - r.m1_cap).min(ry), xf + half + r.m1_cap, (y + half + r.m1_cap).max(ry));
    c.d.add("Metal1.drawing", riser, Some(&res.supply));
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
    let (pw, ph) = tech.pad(m, rm, false);
    c.d.add(&format!("{}.drawing", strap.layer), Rect::centred(x, y, pw, ph), Some(&strap.net));
    Ok(())
}

fn draw_pins(c: &mut Ctx, tech: &Tech, pins: &[(String, i64, i64, i64)]) {
    let layer = c.t.pins.layer.clone();
    let m = router::tech::METALS.iter().position(|n| *n == layer).unwrap_or(1);
    for (net, col, r0, r1) in pins {
        // the pin is the leg's metal on the pin track, as drawn (with its pads)
        let x = c.x(*col);
        let (y0, y1) = (c.y(*r0), c.y(*r1));
        let probe = Rect::new(x - 1, y0, x + 1, y1);
        let rect = c
            .d
            .on(&format!("{layer}.drawing"))
            .filter(|s| s.net.as_deref() == Some(net) && s.rect.touches(&probe) && s.rect.x0 <= x && x <= s.rect.x1)
            .fold(None::<Rect>, |acc, s| Some(acc.map_or(s.rect, |a| a.union(&s.rect))))
            .unwrap_or_else(|| Rect::new(x - tech.metals[m].width / 2, y0, x + tech.metals[m].width / 2, y1));
        c.d.add(&format!("{layer}.pin"), rect, Some(net));
        c.d.labels.push(Label { layer: format!("{layer}.text"), text: net.clone(), x, y: (rect.y0 + rect.y1) / 2 });
        c.d.pins.push((net.clone(), layer.clone(), rect));
    }
}
