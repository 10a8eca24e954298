use std::path::PathBuf;

// KIT CORNERS

#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub liberty: PathBuf,
    pub models: PathBuf,
    pub section: String,
    pub spice: PathBuf,
}

pub fn pdk_root() -> Result<PathBuf, String> {
    match std::env::var("PDK_ROOT") {
        Ok(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => Err("PDK_ROOT is not set; it must name the folder that holds sky130A".to_string()),
    }
}

pub fn corner(name: &str) -> Result<Corner, String> {
    let root = pdk_root()?;
    let kit = root.join("sky130A");
    let liberty_name = match name {
        "tt" => "sky130_fd_sc_hd__tt_025C_1v80.lib",
        "ss" => "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        "ff" => "sky130_fd_sc_hd__ff_n40C_1v95.lib",
        other => return Err(format!("unknown corner {other}; known corners are tt, ss and ff")),
    };
    let corner = Corner {
        name: name.to_string(),
        liberty: kit.join("libs.ref/sky130_fd_sc_hd/lib").join(liberty_name),
        models: kit.join("libs.tech/combined/sky130.lib.spice"),
        section: name.to_string(),
        spice: kit.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
    };
    for path in [&corner.liberty, &corner.models, &corner.spice] {
        if !path.is_file() {
            return Err(format!("corner {name}: missing kit file {}", path.display()));
        }
    }
    Ok(corner)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_corner_fails() {
        assert!(corner("nokit").is_err());
    }
}
