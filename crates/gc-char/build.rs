// Link to the shared ngspice library (libngspice). Search order: $NGSPICE_LIB_DIR, pkg-config's
// ngspice, then the system library folders (rust-lld does not search /usr/local/lib by itself).
use std::path::Path;

fn main() {
    println!("cargo:rerun-if-env-changed=NGSPICE_LIB_DIR");
    let mut dirs: Vec<String> = Vec::new();
    if let Ok(dir) = std::env::var("NGSPICE_LIB_DIR") {
        dirs.push(dir);
    }
    if let Ok(out) = std::process::Command::new("pkg-config").args(["--libs-only-L", "ngspice"]).output() {
        if out.status.success() {
            for w in String::from_utf8_lossy(&out.stdout).split_whitespace() {
                if let Some(d) = w.strip_prefix("-L") {
                    dirs.push(d.to_string());
                }
            }
        }
    }
    for d in ["/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib64", "/usr/lib"] {
        dirs.push(d.to_string());
    }
    if let Some(d) = dirs.iter().find(|d| Path::new(d).join("libngspice.so").exists()) {
        println!("cargo:rustc-link-search=native={d}");
    } else {
        println!("cargo:warning=libngspice.so not found (set NGSPICE_LIB_DIR)");
    }
    println!("cargo:rustc-link-lib=dylib=ngspice");
}
