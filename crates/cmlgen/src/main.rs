//! cmlgen cell cells/NAME   writes build/gds/NAME.gds and build/lef/NAME.lef
//! cmlgen site              writes build/lef/cml_site.lef
//! A bad input stops with a message naming the file, the line and the item; nothing is written
//! half: each file is written under a temporary name and renamed.

mod gds;
mod lef;

use compactor::sym::{read_template, Template};
use rules::geom::um;
use rules::Kit;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

struct Args {
    command: String,
    target: Option<PathBuf>,
    template: PathBuf,
    out: PathBuf,
}

fn args() -> Result<Args, String> {
    let mut it = std::env::args().skip(1);
    let command = it.next().ok_or("usage: cmlgen cell cells/NAME | cmlgen site [--template FILE] [--out DIR]")?;
    let mut a = Args { command, target: None, template: "tech/template.toml".into(), out: "build".into() };
    while let Some(w) = it.next() {
        match w.as_str() {
            "--template" => a.template = it.next().ok_or("--template needs a file")?.into(),
            "--out" => a.out = it.next().ok_or("--out needs a folder")?.into(),
            _ if a.target.is_none() => a.target = Some(w.into()),
            _ => return Err(format!("unexpected argument {w}")),
        }
    }
    Ok(a)
}

/// Writes `text` to `path` through a temporary name, so that no file is ever left half written.
fn write_whole(path: &Path, bytes: &[u8]) -> Result<(), String> {
    std::fs::create_dir_all(path.parent().unwrap()).map_err(|e| format!("{}: {e}", path.display()))?;
    let tmp = path.with_extension(format!("{}.part", path.extension().and_then(|e| e.to_str()).unwrap_or("")));
    std::fs::write(&tmp, bytes).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path).map_err(|e| format!("{}: {e}", path.display()))
}

fn site(t: &Template, out: &Path) -> Result<(), String> {
    let h = t.cell.height_tracks * um(t.grid.h_track_um);
    let lib = lef::site(&t.cell.site, um(t.cell.width_step_um), h, &t.cell.symmetry);
    let text = lef::text(&lib).map_err(|e| format!("site LEF: {e}"))?;
    write_whole(&out.join("lef").join("cml_site.lef"), text.as_bytes())?;
    println!("wrote {}", out.join("lef").join("cml_site.lef").display());
    Ok(())
}

fn cell(kit: &Kit, t: &Template, dir: &Path, out: &Path) -> Result<(), String> {
    let name = dir.file_name().and_then(|n| n.to_str()).ok_or(format!("{}: not a cell folder", dir.display()))?;
    let sym = dir.join(format!("{name}.sym.toml"));
    let built = compactor::build(kit, t, &sym).map_err(|e| e.to_string())?;
    if built.drawing.name != name {
        return Err(format!("{}: cell {} does not match its folder {name}", sym.display(), built.drawing.name));
    }
    let lib = gds::library(kit, &built.drawing).map_err(|e| e.to_string())?;
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| format!("{name}: GDS: {e:?}"))?;
    let lef = lef::text(&lef::abstract_of(&built.drawing, &built.site, &built.ports, &built.outputs)).map_err(|e| format!("{name}: LEF: {e}"))?;
    // both are made before either is written
    let (g, l) = (out.join("gds").join(format!("{name}.gds")), out.join("lef").join(format!("{name}.lef")));
    write_whole(&g, &bytes)?;
    write_whole(&l, lef.as_bytes())?;
    for p in &built.pairs {
        println!(
            "{name}: pair {}: legs {} and {} nm, {} and {} vias, {} twist(s)",
            p.name, p.length_nm.0, p.length_nm.1, p.vias.0, p.vias.1, p.twists
        );
    }
    println!("wrote {} and {}", g.display(), l.display());
    Ok(())
}

fn run() -> Result<(), String> {
    let a = args()?;
    let t = read_template(&a.template).map_err(|e| e.to_string())?;
    match a.command.as_str() {
        "site" => site(&t, &a.out),
        "cell" => {
            let kit = Kit::from_env().map_err(|e| e.to_string())?;
            let dir = a.target.ok_or("cmlgen cell needs a cell folder, e.g. cells/cml_buf")?;
            cell(&kit, &t, &dir, &a.out)
        }
        other => Err(format!("unknown command {other}: cell or site")),
    }
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("cmlgen: {e}");
            ExitCode::FAILURE
        }
    }
}
