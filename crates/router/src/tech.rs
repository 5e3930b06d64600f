//! The routing layers' widths, spacings, areas and via enclosures, all from the kit's rule table.

use rules::geom::up;
use rules::{Kit, KitError};

pub const METALS: [&str; 5] = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"];
pub const VIAS: [&str; 4] = ["Via1", "Via2", "Via3", "Via4"];

#[derive(Debug, Clone)]
pub struct Metal {
    pub name: &'static str,
    pub width: i64,
    pub space: i64,
    pub area: i64, // nm^2
    pub horizontal: bool,
}

#[derive(Debug, Clone)]
pub struct Via {
    pub name: &'static str,
    pub size: i64,
    /// enclosure by the metal below: on the sides, and at the ends (endcap)
    pub below: (i64, i64),
    pub above: (i64, i64),
}

#[derive(Debug, Clone)]
pub struct Tech {
    pub pitch_x: i64,
    pub pitch_y: i64,
    pub grid: i64,
    pub metals: Vec<Metal>,
    pub vias: Vec<Via>,
}

impl Tech {
    /// `pitch_x` and `pitch_y` are the template's vertical and horizontal track pitches in nm.
    pub fn new(kit: &Kit, pitch_x: i64, pitch_y: i64, horizontal: &[String]) -> Result<Tech, KitError> {
        let grid = kit.nm("grid")?;
        let mut metals = Vec::new();
        for (i, name) in METALS.iter().enumerate() {
            let (w, s, a) = if i == 0 { ("M1_a", "M1_b", "M1_d") } else { ("Mn_a", "Mn_b", "Mn_d") };
            metals.push(Metal {
                name,
                width: kit.nm(w)?,
                space: kit.nm(s)?,
                area: (kit.rule(a)? * 1e6).round() as i64,
                horizontal: horizontal.iter().any(|h| h == name),
            });
        }
        let mut vias = Vec::new();
        for (i, name) in VIAS.iter().enumerate() {
            let (size, side_below, end_below) = if i == 0 { ("V1_a", "V1_c", "V1_c1") } else { ("Vn_a", "Vn_c", "Vn_c1") };
            vias.push(Via {
                name,
                size: kit.nm(size)?,
                below: (kit.nm(side_below)?, kit.nm(end_below)?),
                // the metal above a via: Mn.c on the sides, and the same endcap as below
                above: (kit.nm("Mn_c")?, kit.nm(end_below)?),
            });
        }
        Ok(Tech { pitch_x, pitch_y, grid, metals, vias })
    }

    /// The pad a via leaves on metal `m` (below or above it): endcap along `along_x` or along y.
    pub fn pad(&self, m: usize, via: usize, along_x: bool) -> (i64, i64) {
        let v = &self.vias[via];
        let (side, end) = if via == m { v.below } else { v.above };
        let long = v.size + 2 * end;
        let short = v.size + 2 * side;
        if along_x {
            (long, short)
        } else {
            (short, long)
        }
    }

    /// A pad's endcap lies along the metal's preferred direction.
    pub fn pad_along_x(&self, m: usize) -> bool {
        self.metals[m].horizontal
    }

    /// The length a lone landing of width `w` needs to meet the metal's minimum area.
    pub fn area_length(&self, m: usize, w: i64) -> i64 {
        up((self.metals[m].area + w - 1) / w, self.grid)
    }
}
