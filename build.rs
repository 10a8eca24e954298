fn main() {
    // rust-lld does not search /usr/local/lib on its own
    let dir = std::env::var("NGSPICE_LIB_DIR").unwrap_or_else(|_| "/usr/local/lib".into());
    println!("cargo:rerun-if-env-changed=NGSPICE_LIB_DIR");
    println!("cargo:rustc-link-search=native={dir}");
    println!("cargo:rustc-link-lib=dylib=ngspice");
}
